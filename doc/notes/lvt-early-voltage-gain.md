# First-stage gain short of 50 dB

A1 = gm2/(gds2 + gds4) came out at 42.7 dB at typical (44.8 dB with the L=2 mirror). The nfet_01v8_lvt Early voltage at 10 uA and V_TE near 65 mV is 12 V at L=2, 15 V at L=4 and stays near 15 V up to L=20, so the pair alone limits the gain to VA/V_TE1 of about 230 (47 dB) even with an ideal load. The mirror at L=1 (VA about 29 V) takes it lower. A longer pair therefore buys nothing, and L=4 was kept.

Reaching 50 dB needs a cascode on the pair's drains or a lower V_TE1, and the start-up budget fixes V_TE1 at 60 to 70 mV. Runs: scratch length sweeps of single devices and a scratch deck of the amplifier on the bias block (tt, 27 C, plain ngspice), not kept.
