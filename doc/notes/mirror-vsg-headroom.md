# Mirror Vsg above its budget at ss, -40 C

The first mirror (pfet_01v8 W=34 L=2, V_TE3 near 82 mV) had a Vsg of 1.15 V at typical and 1.26 V at ss, 1.7 V, -40 C, which left D1 at 0.44 V and the pair's drain only 0.09 V above its source. The systematic offset rose to 8 mV there. The cause is the pfet_01v8 threshold, close to 1 V at these lengths. Even in weak inversion its Vsg at 10 uA stays above 1.1 V at ss, -40 C, so the 1.05 V budget cannot be met with this device.

The mirror is now W=70 L=1 (V_TE3 62 mV), which gives a Vsg of 1.04 V at typical and 1.15 V at ss, 1.7 V, -40 C with the bias block (D1 at 0.55 V, tail node 0.37 V). The pair stays saturated, but the budget line is still missed by 0.1 V and D1 is below the latch's 0.65 V common-mode floor at that corner. Runs: scratch decks of the amplifier with an ideal 2 uA bias and with the bias block, plain ngspice with the kit's ss section, not kept.
