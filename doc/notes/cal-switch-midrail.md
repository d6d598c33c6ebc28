# Transmission gates near 1 V at ss, -40 C

At 1.7 V supply and -40 C both halves of a transmission gate are close to threshold at 1.0 V. With regular nfets the O1-G gate measured 97 kohm there, and the INP mux, which always sits near VREF = 1.0 V, would have put a pole near 4 MHz on the pair's gate.

The nfets of the O1-G gate, the mux and the equalizer are now nfet_01v8_lvt, and the O1-G gate is wider (nfet W=12, pfet W=24 L=0.3). Small-signal resistances at 1.0 V:

| Switch | tt, 1.8 V | ss, 1.7 V, -40 C | ff, 1.95 V, 85 C |
|---|---|---|---|
| O1-G | 0.57 k | 25 k | 0.19 k |
| INP mux | 1.3 k | 32 k | 0.41 k |
| equalizer | 5.8 k | 113 k | 0.57 k |

The ss values still leave the O1-G pole near 20 MHz with a few hundred fF on O1, the mux pole near 12 MHz with the pair's gate, and the equalizer time constant under 40 ns against a 0.5 us phase. Runs: scratch decks of the switches alone at tt, ss and ff, plain ngspice, not kept.
