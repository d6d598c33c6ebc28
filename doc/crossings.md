# Crossings

The three sign-off corners put the slow process at the lowest supply and coldest temperature and the fast process at the highest supply and hottest temperature, with the passives following the transistors. The crossings below pair the ends the other way round, as the ranges of the specification allow. They are corners of `crossings/pretrimo_crossings.toml`, which includes `signoff/pretrimo.toml`, and `make crossings` runs every bench at each of them with `signoff sim`, then the regulator's 30 mismatch samples at ss and ff, and the psrr and loop benches' 30 samples at ss, ff and ff_1v7_hot_high.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 | 85 | low |
| ff_1v7_hot_high | ff | 1.7 | 85 | high |
| ss_1v7_cold_low | ss | 1.7 | -40 | low |
| ff_1v95_hot_high | ff | 1.95 | 85 | high |
| ss_1v95_hot | ss | 1.95 | 85 | typical |

## Results

All figures are from one `make crossings` run of this tree, with error_amp, trim_dac, miller, pass_device and ffrc extracted and the other blocks schematic, FFEN high unless stated. It took about 40 minutes on 8 cores. Every bench ran at every crossing, and no run was void or stopped at its operating point. The run ended with `crossings failed: regulator@ff_1v7_hot_low regulator@ss_1v95_hot regulator-30@ff`, because `signoff sim` judges the ground-current rows, which the specification states at typical, at every corner it is given (see the misses below).

| Crossing | VOUT error at 50 uA, 1 mA, 2 mA (%) | Start-up at 1 mA (us) | Ramp peak at 50 uA (V) | Undershoot / overshoot (mV) | PSRR 10 kHz, FFEN high / low (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 0.376, 0.013, 0.079 | 18.2 | 0.168 | 24.5 / 30.0 | 49.3 / 30.6 | 10.1 |
| ff_1v7_hot_high | 0.277, 0.080, 0.172 | 22.1 | 0.158 | 29.6 / 37.9 | 47.8 / 27.0 | 10.7 |
| ss_1v7_cold_low | 0.330, 0.126, 0.077 | 20.6 | 0.179 | 19.2 / 24.0 | 48.4 / 31.4 | 9.2 |
| ff_1v95_hot_high | 0.289, 0.062, 0.153 | 21.4 | 0.172 | 28.9 / 37.1 | 46.1 / 27.2 | 11.2 |
| ss_1v95_hot | 0.472, 0.194, 0.124 | 19.3 | 0.165 | 26.3 / 33.4 | 53.1 / 29.1 | 11.1 |

| Crossing | Phase margin at 50 uA, 2 mA (deg) | Gain margin at 2 mA (dB) | f_u at 50 uA (kHz) | Ground current at 50 uA, FFEN high / low (uA) | Bias current, 1 us and 1 ms ramps (uA) | F | Pair Vds - Vdsat (mV) | A1 without ffrc (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 67.8, 110.3 | 15.8 | 279 | 47.7 / 37.0 | 2.65, 2.65 | 0.596 | 254 | 40.3 |
| ff_1v7_hot_high | 76.2, 115.0 | 15.1 | 198 | 35.8 / 27.7 | 1.98, 1.98 | 0.545 | 269 | 40.7 |
| ss_1v7_cold_low | 65.9, 108.9 | 16.3 | 301 | 34.8 / 26.7 | 1.91, 1.91 | 0.587 | 132 | 41.2 |
| ff_1v95_hot_high | 76.8, 115.6 | 14.9 | 203 | 36.9 / 28.5 | 2.04, 2.04 | 0.543 | 517 | 41.3 |
| ss_1v95_hot | 71.8, 113.9 | 14.6 | 241 | 41.4 / 32.0 | 2.38, 2.38 | 0.567 | 511 | 41.4 |

F, the pair headroom and A1 come from the amp_op bench, which runs error_amp alone on its schematic, so A1 there is without ffrc. With 20 mV at 1 MHz on VIN during calibration the VOUT error at 1 mA is the same as without at every crossing, and the search settles on code 32 at every crossing (31 with FFEN low). The lowest PSRR at 10 kHz is 46.1 dB at ff_1v95_hot_high with FFEN high and 27.0 dB at ff_1v7_hot_high with FFEN low.

## Mismatch at ss, ff and the lowest-PSRR crossing

The regulator's 30 mismatch samples at 1 mA (`signoff sim signoff/pretrimo.toml regulator --corner CORNER --at iload=1e-3 --samples 30`):

| Corner | VOUT error (%) | Trim codes | Trim margin (codes) | Start-up (us) |
|---|---|---|---|---|
| ss | 0.026 to 0.177 | 25 to 45 | 18 or more | 24.6 to 27.2 |
| ff | 0.002 to 0.118 | 27 to 39 | 24 or more | 17.4 to 18.0 |

The psrr and loop benches' 30 samples (`signoff sim crossings/pretrimo_crossings.toml psrr|loop --corner CORNER --samples 30`, the loop with `--at iload=5e-5,2e-3`). Every sample converged with VOUT within 1 % of 1.2 V at its operating point, the lowest being 1.1907 V.

| Corner | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) | Phase margin at 50 uA / 2 mA (deg) | Gain margin at 2 mA (dB) |
|---|---|---|---|---|
| ss | 44.8 to 49.3 | 8.6 to 11.2 | 74.0 to 76.0 / 112.9 to 115.5 | 14.9 to 15.7 |
| ff | 45.2 to 49.9 | 9.9 to 11.6 | 67.2 to 68.8 / 110.4 to 111.7 | 15.3 to 15.7 |
| ff_1v7_hot_high | 44.6 to 50.4 | 9.8 to 11.9 | 75.5 to 76.9 / 114.3 to 116.2 | 14.8 to 15.3 |

The start-up at ss, 1 mA, reaches 27.2 us in one sample, 2.8 us short of the limit, and the codes spread to 45 there (sigma 3.8 codes against 2.3 at ff), because ffrc's current spread adds to the pair's and the LSB at the input is smallest at ss.

## Misses and candidate rows

These cases are not covered by a binding row and are listed rather than mended:

- Ground current at the hot crossings. The specification states it at typical only, where it is 35.95 uA with FFEN high and 27.67 uA with FFEN low. With FFEN high it is 47.7 uA at ff_1v7_hot_low and 41.4 uA at ss_1v95_hot, over the 40 uA that holds at typical, and with FFEN low 37.0 and 32.0 uA, over 31 uA. The PTAT bias and the low resistors raise the tail, the divider, the DAC and ffrc together.
- The regulator's 30 samples at ff are also judged on ground current at 1 mA (48.9 uA with FFEN high, 37.9 uA with FFEN low on the nominal runs), because `--at iload=1e-3` moves the row to that load. That run is listed as failed for this reason only.
- PSRR at 1 MHz, the stretch row, is 9.2 to 11.2 dB at every crossing.
