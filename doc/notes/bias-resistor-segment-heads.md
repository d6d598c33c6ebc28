# Resistor halves split into strips lower the extracted current

Each half of the beta multiplier's resistor (XRA, XRB, res_high_po w=0.69 l=73) is drawn as two series strips of 36.5 um, so that the halves interdigitate as D A B B A D in one generated array and the array fits beside the core units. LVS merges the strips back into l=73 and matches. The kit's res_high_po model puts one head resistance (about 0.4 kohm) and 0.25 um of extra body length on every instance, so the extracted netlist has one more head a half than the schematic and about 1.5% more resistance.

The reference unit's current on bench bias_start (1 us ramp) is therefore 1.5% lower on the extracted block:

| Corner | Schematic (uA) | Extracted (uA) |
|---|---|---|
| tt | 2.005 | 1.975 |
| ss | 1.413 | 1.392 |
| ff | 2.732 | 2.691 |

We kept l=73 in the schematic, because a shorter schematic length would move the schematic figure by as much the other way, and the row bias_unit_current (1.2 to 2.9 uA) is met with the extracted values. Runs: `signoff sim -j 2 signoff/bias.toml bias_start --corner tt,ss,ff --samples 0`, with and without `--schematic`.
