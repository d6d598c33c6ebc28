# Mirror degeneration cost PSRR at ss, 1.7 V

The first degenerated mirror kept the first cut's devices (pfet_01v8 W=35 L=1 halves) and added Rs of about 4.8 kohm. F fell to 0.55 at tt, 0.54 at ss and 0.57 at ff (amp_op bench, schematic), as planned. The pair's Vds at ss, 1.7 V, -40 C fell to 129 mV against a model Vdsat of 76 mV, and PSRR at 10 kHz and 1 mA at ss dropped from 27.8 to 26.1 dB (psrr bench, schematic). At tt it did not move (29.45 dB), and at ss with VIN raised to 1.8 V it came back to 27.9 dB, so the loss came from the D1 headroom at the lowest supply and coldest corner.

Longer mirrors for gain made it worse and shorter ones better, because the pfet_01v8 threshold falls at short channel length:

| Mirror half | Rs strips | F at tt | A1 at tt (dB) | Pair Vds at ss (mV) | PSRR 10 kHz at ss (dB) |
|---|---|---|---|---|---|
| W=35 L=1 | l=9.4 | 0.553 | 44.4 | 129 | 26.1 |
| W=44 L=0.8 | l=10 | 0.545 | 43.7 | 152 | 27.4 |
| W=50 L=0.7 | l=9.4 | 0.564 | 43.1 | 171 | 27.7 |
| W=70 L=0.5 | l=9.4 | 0.562 | 41.1 | 218 | 27.85 |

The mirror is now W=70 L=0.5 a half, which keeps W3L3 at 70 um2 and gives 27.85 dB at ss against 27.84 dB for the undegenerated first cut with the same Cc. The price is the first-stage gain, 41.1 dB against the 45 dB budget, because the short mirror's output resistance falls more than the degeneration raises it. The systematic error (V_G - V_D1)/A1 stays small, since D1 also sits higher: the regulator error at ff, 50 uA is 0.13 % (regulator bench, schematic).
