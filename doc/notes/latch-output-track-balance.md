# Unequal wire loads on the StrongARM outputs

The latch is wired through a channel of metal3 tracks, one net a track, with mirror nets (xp and xn, setb and resetb) sharing one. outp and outn cross the centre line, so each needs its own track. In the first layout outp lay next to the xp and xn track and outn next to the outpb and outnb track. `signoff extract signoff/latch.toml latch` then gave 12.37 fF on outp against 11.81 fF on outn, most of the difference being outp's 1.48 fF to xp and xn against 0.92 fF for outn. The clk track also stopped at x = 4.4 um, so three of outp's pfet drops crossed it and only one of outn's. An imbalance of 4.6% at the regenerating nodes is an offset of the same kind as a mismatch of the cross-coupled pair.

The same extraction showed INP at 4.21 fF and INN at 3.63 fF. INP ran to the left edge under the clock buffer and picked up 0.18 fF from clkb and 0.09 fF from LCLK, which kick the input at every clock edge.

We now run outp and outn between two clk tracks, the lower one fed by the nfet tail gate and the upper one by the pfet precharge gates, joined at the clock buffer and both running the full width. Each output then has the other on one side and clk on the other, and every drop crosses the same tracks on both halves. INP and INN end in 2.2 um stubs beside the pair, where their pins are labelled. The next extraction gave outp 13.25 fF and outn 13.19 fF, xp and xn 4.64 fF each, and INP and INN 1.24 fF each. With the larger input pair (latch-pair-area.md) it gives outp 13.88 fF, outn 13.82 fF, xp and xn 5.33 fF each, INP 1.39 fF and INN 1.40 fF.
