<!-- Written by scripts/cal_sweep.tcl (make cal-sweep); do not edit. -->
# Calibration sweep

The power-up search was run over 1000 offsets on the model and over 100 mismatch samples on the transistors, both at typical (tt, 1.8 V, 27 C) with 1 mA as a resistive load. This sweep is not part of CI.

- Model: `model/pretrimo_model.sv` with the real `rtl/cal_logic.sv` in Icarus (`bench/cal_sweep_tb.sv`), parameters `model/tt.params`. Offsets are drawn by `$dist_normal` with seed 1 and a sigma of 940 uV, the predicted untrimmed sigma, and added to the systematic offset at code 32. After CAL falls, the loop settles for 20 us and the VOUT error is read.
- Transistors: `signoff sim signoff/pretrimo.toml regulator --corner tt --samples 100 --at iload=1e-3` (signoff's fixed mismatch seeds, sample 1 to 100, one ngspice thread a run, eight at a time), with every leaf block extracted and FFEN high. The VOUT error is the mean VOUT from 70 to 80 us against 1.2 V. The untrimmed offsets come from the offset bench over the same number of samples (`signoff sim signoff/pretrimo.toml offset --corner tt --samples 100`), at code 32 in unity gain. Its samples are drawn on a smaller netlist, so they are not the same dies as the regulator's and only the distributions are compared.

A draw fails when the code ends at 0 or 63, when CAL does not fall 13 cycles after reset (12.0 to 13.0 us on the transistors), or when the VOUT error exceeds 1.0 %.

## Results

| | Model | Transistors |
|---|---|---|
| Draws | 1000 | 100 of 100 |
| Untrimmed offset, mean and sigma | 0.500 mV, 0.930 mV | -2.223 mV, 0.876 mV (100 offset samples) |
| Final codes | 29 to 35 | 25 to 38 |
| VOUT error, mean and sigma | 0.1410 %, 0.0292 % | 0.1268 %, 0.0473 % |
| Largest VOUT error | 0.1910 % | 0.2287 % |
| Failed draws | 0 | 0 |
| Runs without figures | 0 | 0 |

The model draws only the amplifier's input offset, while each transistor sample also carries mismatch of the divider, the DAC units, the latch and ffrc (Mf against its sinks, about 2.5 mV at the input), so the transistors' codes and VOUT error spread wider. The offset bench holds O1 near 1.0 V in unity gain rather than at D1, so its mean also holds the first stage's finite-gain term (V_O1 - V_D1)/A1, which the search does not see because it compares O1 with D1. The sigmas are the figures to compare.

The histogram of final codes is `doc/images/cal_sweep.png`, drawn by `scripts/plot_datasheet.tcl` from `build/cal_sweep/codes.txt`.
