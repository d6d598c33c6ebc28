# Crossings

The three sign-off corners put the slow process at the lowest supply and coldest temperature and the fast process at the highest supply and hottest temperature, with the passives following the transistors. The crossings below pair the ends the other way round, as the ranges of the specification allow. They are corners of `crossings/pretrimo_crossings.toml`, which includes `signoff/pretrimo.toml`, and `make crossings` runs every bench at each of them with `signoff sim`, then the regulator's 30 mismatch samples at ss and ff, and the psrr and loop benches' 30 samples at ss, ff, ff_1v7_hot_high and ff_1v95_hot_high. The crossings' configuration adds one row of its own, psrr_10k_ffen_low_mismatch, which takes the psrr samples with FFEN low as well.

| Crossing | Process | VIN (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_1v7_hot_low | ff | 1.7 | 85 | low |
| ff_1v7_hot_high | ff | 1.7 | 85 | high |
| ss_1v7_cold_low | ss | 1.7 | -40 | low |
| ff_1v95_hot_high | ff | 1.95 | 85 | high |
| ss_1v95_hot | ss | 1.95 | 85 | typical |

## Results

All figures are from one `make crossings` run of this tree, with the first stage on its 10 uA tail and every leaf block extracted, FFEN high unless stated. It took about 50 minutes on 8 cores, part of it alongside a sign-off run. Every bench ran at every crossing, and no single run was void or stopped at its operating point. Every row holds at every crossing on the nominal runs, including ground_current_corners and psrr_1m, so the rows stated at typical no longer fail there. The run ended with `crossings failed: loop-30@ss psrr-30@ff_1v7_hot_high loop-30@ff_1v7_hot_high psrr-30@ff_1v95_hot_high loop-30@ff_1v95_hot_high psrr-ffen-low-30@ff_1v7_hot_high` for the sample misses listed at the end. In that run the FFEN-low samples were a separate command with `--at ffen=0`, which also judged the rows meant for FFEN high and so failed. The target now takes them from the row psrr_10k_ffen_low_mismatch, and the sampled psrr run at ff_1v7_hot_high was made again that way (`signoff sim crossings/pretrimo_crossings.toml psrr --corner ff_1v7_hot_high --samples 30`): the same 27.1 to 28.1 dB with FFEN low, judged as met, and psrr_1m_mismatch the only row missed.

| Crossing | VOUT error at 50 uA, 1 mA, 2 mA (%) | Start-up at 1 mA (us) | Undershoot / overshoot (mV) | Line step up / down (mV) | PSRR 10 kHz, FFEN high / low (dB) | PSRR 1 MHz (dB) |
|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 0.031, 0.366, 0.451 | 18.4 | 27.5 / 31.4 | 3.7 / 9.5 | 66.3 / 31.4 | 24.7 |
| ff_1v7_hot_high | 0.093, 0.502, 0.592 | 22.4 | 32.1 / 39.4 | 8.9 / 23.4 | 63.5 / 27.7 | 23.4 |
| ss_1v7_cold_low | 0.300, 0.134, 0.094 | 20.5 | 21.2 / 25.1 | 4.4 / 14.2 | 44.7 / 31.9 | 21.9 |
| ff_1v95_hot_high | 0.074, 0.484, 0.574 | 21.7 | 31.5 / 38.6 | 8.9 / 23.4 | 47.8 / 27.8 | 21.3 |
| ss_1v95_hot | 0.384, 0.178, 0.127 | 19.0 | 27.7 / 34.1 | 6.3 / 12.6 | 61.9 / 29.8 | 23.4 |

| Crossing | Phase margin at 50 uA, 2 mA (deg) | Gain margin at 2 mA in dB (resistor load) | f_u at 50 uA (kHz) | Ground current at 50 uA, FFEN high / low (uA) | Bias current, 1 us and 1 ms ramps (uA) | F | Pair Vds - Vdsat (mV) | A1 without ffrc (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_1v7_hot_low | 60.1, 105.7 | 14.3 | 278 | 36.9 / 23.5 | 2.61, 2.61 | 0.603 | 202 | 42.3 |
| ff_1v7_hot_high | 68.6, 110.2 | 13.6 | 199 | 27.9 / 17.7 | 1.95, 1.95 | 0.554 | 217 | 42.6 |
| ss_1v7_cold_low | 59.6, 103.5 | 15.0 | 309 | 27.9 / 17.0 | 1.87, 1.88 | 0.597 | 103 | 43.1 |
| ff_1v95_hot_high | 68.6, 110.8 | 13.3 | 204 | 28.8 / 18.3 | 2.01, 2.01 | 0.553 | 464 | 43.0 |
| ss_1v95_hot | 65.4, 109.3 | 12.9 | 251 | 32.5 / 20.0 | 2.35, 2.35 | 0.568 | 468 | 43.2 |

The line step does not use the corner's supply, so it reads the same at ff_1v7_hot_high and ff_1v95_hot_high. F, the pair headroom and A1 come from the amp_op bench, which runs error_amp alone on its schematic, so A1 there is without ffrc. f_u lies 2.3 to 6.8% above the design before the first stage was scaled at every crossing (design review, section "Scaled first stage"). The lowest PSRR at 10 kHz is 44.7 dB at ss_1v7_cold_low with FFEN high and 27.7 dB at ff_1v7_hot_high with FFEN low.

Against the previous record (20 uA tail) the ground current fell from 47.0 to 36.9 uA at ff_1v7_hot_low and from 40.9 to 32.5 uA at ss_1v95_hot, PSRR at 1 MHz rose from 9.0 to 11.0 dB to 21.3 to 24.7 dB, and the gain margin at 2 mA fell from 14.9 to 16.4 dB to 12.9 to 15.0 dB. The run-state benches now take FFEN's high level from VIN (design review, R47), which lifted the PSRR at 10 kHz at the hot crossings with FFEN high (63.5 against 40.1 dB at ff_1v7_hot_high on the same tree with the old drive). The VOUT error at 1 and 2 mA is higher at the hot ff crossings (0.50% against 0.086% at ff_1v7_hot_high, 1 mA), from the G pull-up's leakage against the halved gm1 (R48).

## Mismatch at ss, ff and the sampled crossings

The regulator's 30 mismatch samples at 1 mA (`signoff sim signoff/pretrimo.toml regulator --corner CORNER --at iload=1e-3 --samples 30`):

| Corner | VOUT error (%) | Trim codes | Trim margin (codes) | Start-up (us) |
|---|---|---|---|---|
| ss | 0.011 to 0.197 | 21 to 33 | 21 or more | 24.6 to 27.6 |
| ff | 0.156 to 0.477 | 28 to 36 | 27 or more | 17.4 to 18.3 |

The psrr and loop benches' 30 samples (`signoff sim crossings/pretrimo_crossings.toml psrr|loop --corner CORNER --samples 30`, the loop with `--at iload=5e-5,2e-3`), FFEN high:

| Corner | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) | Phase margin at 50 uA / 2 mA (deg) | Gain margin at 2 mA in dB (resistor load) |
|---|---|---|---|---|
| ss | 45.0 to 50.8 | 20.3 to 33.5 | 67.7 to 70.5 (28 runs) / 106.8 to 109.8 | 13.5 to 14.8 |
| ff | 58.0 to 61.8 | 21.7 to 32.4 | 59.3 to 61.2 / 105.5 to 106.9 | 13.6 to 14.3 |
| ff_1v7_hot_high | 56.9 to 74.4 | 19.0 to 27.7 | 67.8 to 69.6 / 109.0 to 111.1 (28 runs) | 13.3 to 14.1 (28 runs) |
| ff_1v95_hot_high | 33.3 to 58.7 | 11.8 to 24.1 | 67.7 to 69.3 / 110.3 to 112.8 (28 runs) | 12.5 to 13.5 (28 runs) |

With FFEN low at ff_1v7_hot_high the 30 samples read 27.1 to 28.1 dB at 10 kHz, 1.1 dB over the 26 dB of psrr_10k_ffen_low_mismatch.

The start-up at ss reaches 27.6 us in one sample, over the 27 us budget line of "Pretrimo architecture" and within the row's 30 us, with 25.8 us on the nominal run. The BOOST phase of the budget is not built.

## Misses and candidate rows

These cases are not covered by a row that CI judges and are listed rather than mended:

- PSRR under mismatch at ff_1v95_hot_high. The 30 samples read 11.8 to 24.1 dB at 1 MHz, 19 of them under 20 dB, and 33.3 to 58.7 dB at 10 kHz, against 21.3 and 47.8 dB on the nominal run. The worst samples are as low at 100 Hz (34 dB), so the cause acts at DC and not in ffrc's filter. The operating points of one such sample on the schematic show every ffrc device in its normal region, and an lvt cascode of L=1 instead of L=0.5, which gives Mf's cascode more Vsd, left the worst sample at 14.1 dB (schematic, 30 samples). The same crossing had the widest spread at 10 kHz before the change (34.6 to 48.1 dB). The nominal curves point the same way: with FFEN high the rejection at ss is flat at 48 dB from 100 Hz to 3 kHz, while with FFEN low it rises to 62 dB at 100 Hz (psrr bench, extracted, the datasheet's plot), so ffrc's DC current at O1 follows VIN, and mismatch can make that term larger. It is not yet mended, and a row with samples at this crossing is a candidate.
- PSRR at 1 MHz under mismatch at ff_1v7_hot_high: 2 of 30 samples under 20 dB (19.0 dB at worst).
- Six loop samples stopped at their operating point: 2 of 30 at ss, 50 uA (VOUT 1.2137 and 1.2128 V) and 2 of 30 at 2 mA at each of ff_1v7_hot_high and ff_1v95_hot_high (1.1870 to 1.1877 V). The run-state benches hold the trim at code 32, so each sample's offset stays in VOUT. Since the first stage was scaled, ffrc's current spread is 2.5 mV at the input against 1 mV (design review, budget lines missed), and with ffrc's offset at ss (-0.19 uA) and ff (+0.25 uA) it takes a few samples past 1%. The calibrated regulator trims this out (VOUT error 0.477% at worst over 30 samples at ff).
