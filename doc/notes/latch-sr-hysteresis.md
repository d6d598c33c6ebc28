# Latch hysteresis from the NAND latch load

The first latch drove the NAND SR latch straight from the StrongARM outputs. With ±1 mV at the input after a 20 mV decision of the opposite sign, it repeated the old decision at 1.0 and 1.35 V common mode, and needed ±2 mV to flip. The NAND input that faces the held state sees a different gate and Miller load from the other one, so the StrongARM outputs are loaded unequally and the last decision biases the next.

Swapping the series stack so that the StrongARM drives the bottom device was not enough. Two minimum inverters per side between the StrongARM and the NAND pair removed it: ±1 mV now resolves both ways at 0.65, 1.0 and 1.35 V (tt, 1.8 V), at 0.45 to 0.65 V (ss, 1.7 V, -40 C) and at 1.35 V (ff, 1.95 V, 85 C). Runs: a scratch latch deck with an opposite-sign preset and its corner copies, plain ngspice, not kept.
