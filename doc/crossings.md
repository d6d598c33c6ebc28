# Crossings

The three sign-off corners put the slow process at the lowest supply and coldest temperature and the fast process at the highest supply and hottest temperature, with the passives following the transistors. The crossings below pair the ends the other way round, as the ranges of the specification allow. They are corners of `crossings/pretrimo_crossings.toml`, which includes `signoff/pretrimo.toml`, and `make crossings` runs every bench at each of them with `signoff sim`, then the regulator's 30 mismatch samples at ss and ff, and the psrr and loop benches' 30 samples at ss, ff, ff_1v7_hot_high and ff_1v95_hot_high.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 | 85 | low |
| ff_1v7_hot_high | ff | 1.7 | 85 | high |
| ss_1v7_cold_low | ss | 1.7 | -40 | low |
| ff_1v95_hot_high | ff | 1.95 | 85 | high |
| ss_1v95_hot | ss | 1.95 | 85 | typical |

## Results

All figures are from one `make crossings` run of this tree, with every leaf block extracted, FFEN high unless stated. It took 33 minutes on 8 cores. Every bench ran at every crossing, and no run was void or stopped at its operating point. The run ended with `crossings failed: regulator@ff_1v7_hot_low regulator@ss_1v95_hot regulator-30@ff`, because `signoff sim` judges the ground-current rows, which the specification states at typical, at every corner it is given (see the misses below). The stretch row psrr_1m is printed as missed at every crossing and gates nothing.

| Crossing | VOUT error at 50 uA, 1 mA, 2 mA (%) | Start-up at 1 mA (us) | Ramp peak at 50 uA (V) | Undershoot / overshoot (mV) | PSRR 10 kHz, FFEN high / low (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 0.371, 0.008, 0.084 | 18.3 | 0.165 | 24.9 / 30.1 | 49.2 / 30.6 | 9.9 |
| ff_1v7_hot_high | 0.273, 0.086, 0.177 | 22.2 | 0.157 | 29.9 / 38.1 | 47.7 / 27.0 | 10.4 |
| ss_1v7_cold_low | 0.328, 0.124, 0.075 | 20.8 | 0.178 | 19.5 / 24.1 | 48.5 / 31.3 | 9.0 |
| ff_1v95_hot_high | 0.285, 0.067, 0.158 | 21.5 | 0.170 | 29.2 / 37.3 | 44.0 / 27.1 | 11.0 |
| ss_1v95_hot | 0.469, 0.192, 0.122 | 19.3 | 0.163 | 26.6 / 33.6 | 52.8 / 29.0 | 10.9 |

| Crossing | Phase margin at 50 uA, 2 mA (deg) | Gain margin at 2 mA (dB) | f_u at 50 uA (kHz) | Ground current at 50 uA, FFEN high / low (uA) | Bias current, 1 us and 1 ms ramps (uA) | F | Pair Vds - Vdsat (mV) | A1 without ffrc (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 66.2, 109.7 | 16.0 | 272 | 47.0 / 36.4 | 2.61, 2.61 | 0.596 | 254 | 40.3 |
| ff_1v7_hot_high | 74.6, 114.4 | 15.4 | 193 | 35.3 / 27.3 | 1.95, 1.95 | 0.545 | 269 | 40.7 |
| ss_1v7_cold_low | 64.3, 108.3 | 16.4 | 293 | 34.3 / 26.3 | 1.88, 1.88 | 0.587 | 132 | 41.2 |
| ff_1v95_hot_high | 75.1, 115.0 | 15.1 | 198 | 36.4 / 28.2 | 2.01, 2.01 | 0.543 | 517 | 41.3 |
| ss_1v95_hot | 70.1, 113.3 | 14.9 | 235 | 40.9 / 31.5 | 2.35, 2.35 | 0.567 | 511 | 41.4 |

The bias currents were read before bias_start gained ffrc's units as a load, which at the sign-off corners moved the 1 us value by at most 0.003 uA and the 1 ms value not at all. F, the pair headroom and A1 come from the amp_op bench, which runs error_amp alone on its schematic, so A1 there is without ffrc. With 20 mV at 1 MHz on VIN during calibration the VOUT error at 1 mA is the same as without at every crossing, and the search settles on code 32 at every crossing (31 with FFEN low). The lowest PSRR at 10 kHz is 44.0 dB at ff_1v95_hot_high with FFEN high and 27.0 dB at ff_1v7_hot_high with FFEN low.

Against the previous record (five blocks extracted) the figures moved little. The phase margin at 50 uA is 1.6 to 1.7 deg lower at every crossing, from the larger extracted output capacitance, the ground current is 0.5 to 0.7 uA lower, from the drawn bias resistor, and the lowest PSRR at 10 kHz with FFEN high went from 46.1 to 44.0 dB at ff_1v95_hot_high.

## Mismatch at ss, ff and the lowest-PSRR crossing

The regulator's 30 mismatch samples at 1 mA (`signoff sim signoff/pretrimo.toml regulator --corner CORNER --at iload=1e-3 --samples 30`):

| Corner | VOUT error (%) | Trim codes | Trim margin (codes) | Start-up (us) |
|---|---|---|---|---|
| ss | 0.015 to 0.165 | 27 to 38 | 25 or more | 25.0 to 28.2 |
| ff | 0.004 to 0.093 | 29 to 36 | 27 or more | 17.4 to 18.1 |

The psrr and loop benches' 30 samples (`signoff sim crossings/pretrimo_crossings.toml psrr|loop --corner CORNER --samples 30`, the loop with `--at iload=5e-5,2e-3`), FFEN high. The make run sampled ss, ff and ff_1v7_hot_high. ff_1v95_hot_high, the crossing with the lowest PSRR with FFEN high, was sampled by the same two commands after it and is now in the make target. Every sample converged with VOUT within 1 % of 1.2 V at its operating point, the lowest being 1.1941 V.

| Corner | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) | Phase margin at 50 uA / 2 mA (deg) | Gain margin at 2 mA (dB) |
|---|---|---|---|---|
| ss | 44.8 to 50.2 | 8.2 to 10.7 | 72.7 to 74.9 / 110.9 to 114.8 | 15.0 to 16.3 |
| ff | 44.4 to 49.5 | 9.5 to 11.3 | 65.7 to 67.4 / 109.2 to 111.0 | 15.5 to 16.2 |
| ff_1v7_hot_high | 44.1 to 49.6 | 9.5 to 11.5 | 74.1 to 75.5 / 112.8 to 115.4 | 15.0 to 15.8 |
| ff_1v95_hot_high | 34.6 to 48.1 | 10.7 to 15.4 | 74.0 to 75.4 / 114.4 to 117.0 | 14.5 to 15.3 |

The start-up at ss, 1 mA, reaches 28.2 us in one sample, 1.8 us short of the limit, against 27.2 us in the previous record (sigma 0.78 us over the 30 samples). The nominal ss run reads 26.33 us against 26.13 us before. The drawn bias gives 1.5% less tail current, which slows the slew of Cc after CAL falls, and the samples draw other values now that the latch, bias and divider devices are drawn. The worst sample is over the start-up budget of "Pretrimo architecture" (27 us, 3 us of margin at ss) though within the row's 30 us, while the nominal ss run keeps 3.67 us. The budget's remedy, a BOOST phase for the tail after CAL falls, is not built.

## Misses and candidate rows

These cases are not covered by a binding row and are listed rather than mended:

- Ground current at the hot crossings. The specification states it at typical only, where it is 35.44 uA with FFEN high and 27.28 uA with FFEN low. With FFEN high it is 47.0 uA at ff_1v7_hot_low and 40.9 uA at ss_1v95_hot, over the 40 uA that holds at typical, and with FFEN low 36.4 and 31.5 uA, over 31 uA. The PTAT bias and the low resistors raise the tail, the divider, the DAC and ffrc together.
- The regulator's 30 samples at ff are also judged on ground current at 1 mA (48.2 uA with FFEN high, 37.4 uA with FFEN low on the nominal runs), because `--at iload=1e-3` moves the row to that load. That run is listed as failed for this reason only.
- PSRR at 10 kHz under mismatch at ff_1v95_hot_high. The 30 samples spread from 34.6 to 48.1 dB, with 11 of them under 37 dB, against 44.0 dB on the nominal run and 44.1 dB or more over 30 samples at every other sampled corner. The worst keeps 1.6 dB over the 33 dB of psrr_10k_mismatch, which CI judges at tt only. The samples with the lowest rejection at 10 kHz have the highest at 1 MHz (13 to 15 dB), which points at ffrc's low-frequency match moving with mismatch at 1.95 V, 85 C, passives high. It is not yet explained, and a row with samples at this crossing is a candidate.
- PSRR at 1 MHz, the stretch row, is 9.0 to 11.0 dB at every crossing.
- The psrr bench's 30 samples ran with FFEN high only. FFEN low, whose rejection at 10 kHz is 27.0 dB at ff_1v7_hot_high without mismatch, was not sampled there.
