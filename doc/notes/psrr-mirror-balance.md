# PSRR depends on the mirror balance

With a stand-in first stage whose mirror was W=12 L=2, PSRR at 10 kHz and 1 mA was 19.6 dB at tt, against a loop gain of 29 dB there. D1 sat at 0.54 V while O1 (the pass gate) sat at 1.13 V. The unequal Vsd of M3 and M4 lets the pass gate drift from VIN with the supply, and the open-loop disturbance at VOUT works out to about three times the VIN ripple.

A mirror of W=40 L=2, which brings D1 closer to O1, gave 30.3 dB. The pass device length made no difference (30.3 dB at L=0.25, 0.3 and 0.35). With the error_amp of the project and a resistor in place of the cal_switches gate, PSRR is 29.5 dB at tt and 27.8 dB at ss, -40 C. Any change of the mirror or of the gate range should be checked on the psrr bench at ss.
