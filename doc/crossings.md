# Crossings

The three sign-off corners put the slow process at the lowest supply and coldest temperature and the fast process at the highest supply and hottest temperature, with the passives following the transistors. The crossings below pair the ends the other way round, as the ranges of the specification allow. They are corners of `crossings/pretrimo_crossings.toml`, which includes `signoff/pretrimo.toml`, and `make crossings` runs every bench at each of them with `signoff sim`, then the regulator's 30 mismatch samples at ss and ff.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 | 85 | low |
| ff_1v7_hot_high | ff | 1.7 | 85 | high |
| ss_1v7_cold_low | ss | 1.7 | -40 | low |
| ff_1v95_hot_high | ff | 1.95 | 85 | high |
| ss_1v95_hot | ss | 1.95 | 85 | typical |

## Results

All figures are from one `make crossings` run on the schematic, before the drawn blocks were given their layout keys. Every bench ran at every crossing and no run failed.

| Crossing | VOUT error at 50 uA, 1 mA, 2 mA (%) | Start-up at 1 mA (us) | Ramp peak at 50 uA (V) | Undershoot (mV) | PSRR 10 kHz (dB) | Phase margin at 50 uA, 2 mA (deg) | f_u at 50 uA (kHz) |
|---|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 0.133, 0.109, 0.172 | 18.0 | 0.266 | 24.5 | 31.0 | 62.4, 104.5 | 296 |
| ff_1v7_hot_high | 0.053, 0.191, 0.255 | 21.7 | 0.239 | 30.3 | 27.3 | 69.5, 107.5 | 204 |
| ss_1v7_cold_low | 0.215, 0.084, 0.051 | 20.3 | 0.281 | 19.2 | 31.8 | 60.7, 102.9 | 318 |
| ff_1v95_hot_high | 0.058, 0.180, 0.243 | 21.1 | 0.240 | 29.6 | 27.5 | 69.8, 107.9 | 208 |
| ss_1v95_hot | 0.283, 0.114, 0.070 | 18.9 | 0.226 | 26.7 | 29.5 | 65.2, 106.7 | 251 |

| Crossing | Bias current, 1 us and 1 ms ramps (uA) | F | Pair Vds - Vdsat (mV) | A1 (dB) | Ground current at 50 uA (uA) |
|---|---|---|---|---|---|
| ff_1v7_hot_low | 2.65, 2.65 | 0.596 | 254 | 40.3 | 40.0 |
| ff_1v7_hot_high | 1.98, 1.98 | 0.545 | 269 | 40.7 | 30.0 |
| ss_1v7_cold_low | 1.91, 1.91 | 0.587 | 132 | 41.2 | 30.0 |
| ff_1v95_hot_high | 2.04, 2.04 | 0.543 | 517 | 41.3 | 30.8 |
| ss_1v95_hot | 2.38, 2.38 | 0.567 | 511 | 41.4 | 34.6 |

Every binding row holds at every crossing. The lowest PSRR at 10 kHz is 27.3 dB at ff_1v7_hot_high, where the first cut with the same 36-unit Cc gives 27.36 dB (psrr bench, schematic, first-cut error_amp). The calibration settles on code 31 at every crossing.

## Mismatch at ss and ff

The regulator's 30 mismatch samples at 1 mA, run once outside CI with `signoff sim signoff/pretrimo.toml regulator --corner CORNER --at iload=1e-3 --samples 30` on the schematic:

| Corner | VOUT error (%) | Trim codes | Trim margin (codes) | Start-up (us) |
|---|---|---|---|---|
| ss | 0.009 to 0.472 | 15 to 37 | 15 or more | 24.2 to 26.5 |
| ff | 0.002 to 0.217 | 27 to 34 | 27 or more | 17.1 to 17.6 |

The codes spread more widely at ss (sigma 3.7 codes against 1.6 at ff). The DAC unit and the tail come from the same bias, so the LSB at the input goes as V_TE1, which is 49.5 mV at ss and 79.5 mV at ff. That accounts for a factor of 1.6 of the 2.3 between the two spreads, and the rest was not investigated.

## Candidate rows

These cases are not covered by a binding row and are listed rather than mended:

- Ground current at the hot corners. The specification states it at typical only (30.4 uA). It is 40.0 uA at ff_1v7_hot_low and 39.5 to 43.3 uA over the 30 samples at ff (1.95 V, 85 C), because the PTAT bias and the low resistors raise the tail, the divider and the DAC currents together.
- The 0.47 % worst VOUT error of the 30 samples at ss is six times the nominal error at that corner. It stays well inside 1 %, but its sample was not isolated, since the run folder is overwritten by the next run of the same bench.
- PSRR at 1 MHz, the stretch row, is 2.1 to 2.3 dB at every crossing.
