# Loop probe above 1 MHz

The first loop bench broke the loop with a single series voltage source between FB and FBIN and took T = -v(fb)/v(fbin). At 2 mA it reported a loop gain of +15 dB at 1 GHz and a negative gain margin. The reading assumes that the impedance into FBIN is far above the impedance at FB. Above about 1 MHz the M1 gate capacitance at FBIN is a lower impedance than the divider node, so the voltage ratio no longer is the loop gain.

The bench now injects a voltage and then a current at the same break and combines them after Middlebrook, T = (Tv Ti - 1)/(Tv + Ti + 2). The formula was checked against a controlled-source loop with known T, where it matched to the printed digits over 1 kHz to 1 GHz. With the stand-in core at tt, 2 mA the gain margin became 17 dB, and the phase margin moved by 1 to 2 deg.
