# ngspice reads a dot as part of a variable name

In a .control foreach loop, `@m.$n.xd.msky130_fd_pr__nfet_01v8_lvt[gm]` failed with "no such variable", because ngspice took `n.xd.msky130...` as the variable's name. The sizing sweeps were written out device by device instead. Run: a scratch sizing deck, not kept.
