# O1-G gate resistance over the pass-gate range

The first block bench took the O1-G gate's resistance in run state as the worst over a fixed span of G from VIN - 1.1 V to VIN - 0.5 V at every corner. On the schematic this gave 1.96 kohm at tt, 0.52 kohm at ff and 73.4 kohm at ss, where the peak sat at G = VIN - 0.65 V (1.05 V). There both halves of the gate are off at 1.7 V and -40 C, the lvt nfet through its body effect and the pfet below its threshold. G never reaches that level at ss. The pass device carries 2 mA at a Vsg of 1.055 V and 50 uA at 0.88 V there, and the loop bench at ss put G at 0.650 V (2 mA) and 0.838 V (50 uA). The fixed span is the union of every corner's range, so at each corner it also holds levels that belong to another.

The bench now drives the pass device into 1.2 V and takes the worst resistance only over the levels at which it carries 50 uA to 2 mA at the corner itself:

| Corner | Vsg at 2 mA (V) | Vsg at 50 uA (V) | og_switch_kohm, schematic | og_switch_kohm, extracted |
|---|---|---|---|---|
| tt | 0.885 | 0.675 | 1.957 | 1.926 |
| ss | 1.055 | 0.880 | 0.408 | 0.408 |
| ff | 0.725 | 0.485 | 0.521 | 0.517 |

Note that the gate is in series with the first stage's output current, so its resistance does not form a pole with the pass gate's capacitance. It acts through the capacitance on O1, which takes part of that current before it reaches G. On the loop bench a resistor of 5 kohm added in series with the gate lowered f_u by 1 to 3% and the gain margin at 2 mA by 0.35 to 0.6 dB at tt, ss and ff. The row og_switch holds the gate at 5 kohm or less. Runs: `signoff sim signoff/cal_switches.toml cal_switches --corner tt|ss|ff` with and without `--schematic`, and scratch copies of the loop run decks of `signoff sim signoff/pretrimo.toml loop --corner tt|ss|ff --at iload=5e-5,2e-3` with the resistor added.
