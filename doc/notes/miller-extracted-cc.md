# Extracted Cc above the schematic

On the extracted miller the bench reads Cc about 3 pF higher than on the schematic:

| Corner | Schematic (pF) | Extracted (pF) |
|---|---|---|
| tt | 65.46 | 68.47 |
| ss | 73.45 | 76.46 |
| ff | 57.89 | 60.91 |

Magic reports 2.98 pF between Z and VOUT besides the 36 MIM units. Nearly all of it is the kit's metal4 to metal3 overlap rule (84 aF/um2) applied over the 36 top plates, where the MIM layer lies between the two metals and the MIM model already counts that capacitance. The extracted netlist therefore overstates Cc by about 4.6%, which lowers f_u in the extracted core by the same fraction and PSRR at 10 kHz by about 0.4 dB. The row miller_rz is not affected, because Rz is read from the real part of the impedance. Runs: `signoff sim signoff/miller.toml miller --corner tt|ss|ff`, with and without `--schematic`.

With 17 units (Rz 8.7 kohm) the same overlap adds 1.40 pF: 32.36, 36.14 and 28.79 pF extracted against 30.93, 34.71 and 27.35 pF on the schematic at tt, ss and ff.
