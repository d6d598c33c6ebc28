# Pretrimo datasheet

Pretrimo is a 1.2 V capless linear regulator for an always-on domain on SKY130. It runs from 1.7 to 1.95 V, from -40 to 85 C, and carries 50 uA to 2 mA into 400 pF of on-chip MIM capacitance, so no pin or external part is needed at the output. The error amplifier is an nfet_01v8_lvt pair on a degenerated pfet_01v8 mirror, and the pass device is a pfet_01v8 array with Miller compensation from its gate to VOUT. At every power-up a successive-approximation search trims the amplifier's offset through a 6-bit current DAC, and then the loop is closed. A feedforward path (ffrc) injects the supply ripple into the first stage's output, so that the pass gate follows VIN and the output does not. It is on while the static pin FFEN is high.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | supply of the regulator and of the calibration logic |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 1.0 V | reference, taken at FB, so VOUT = 1.2 V. The benches drive it from 1.0 V through 10 kohm |
| CLK | input | 0 to VIN, 1 MHz | calibration clock, needed from the release of RST_N until CAL falls |
| RST_N | input | 0 to VIN | low holds the logic in reset with the pass device off. Release it as VIN crosses 1.7 V, and no later than 4 us after. The start-up time counts from the crossing, and a later release adds its delay to it |
| FFEN | input | 0 to VIN, static | high turns ffrc on (every figure below unless stated), low turns it off and saves 10.7 uA at tt. Change it only with RST_N low (section "Modes") |
| VOUT | output | 1.2 V | regulated output, 50 uA to 2 mA |

The calibration logic runs from VIN, because VOUT is at 0 V while it works. Its signals to and from the core (CAL, EQ, LCLK, TRIM5 to TRIM0 and CMP) join the core's hard macro to the logic's routed macro and are not pins of the IP; the README's section "Hard macro" lists the pins of both and the nets between them.

## Operating range

| Quantity | Range |
|---|---|
| Supply VIN | 1.7 to 1.95 V |
| Temperature | -40 to 85 C |
| Load current | 50 uA to 2 mA |
| Output capacitance | 400 pF on chip (cap_mim_m3_1), none outside |
| Clock | 1 MHz, edges of 5 ns, through 100 ohm in the benches |

The corners of every run below are tt (1.8 V, 27 C, resistors and capacitors typical), ss (1.7 V, -40 C, high) and ff (1.95 V, 85 C, low).

## Results

Every figure comes from `signoff run signoff/pretrimo.toml` on this tree unless the last column names another run. "Extracted" means that every leaf block (bias, error_amp, trim_dac, cal_switches, latch, miller, pass_device, divider, output_cap and ffrc) is simulated from its drawn layout (capacitance only), joined by the schematic levels above with their estimated wire loads. The worst corner is given, with FFEN high unless the row says otherwise.

The run-state benches (loop, psrr, load_step, line_step, noise and ffen_step) load VOUT with a resistor of 1.2 V divided by the load current.

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| regulation_typ | at most 1 % | 0.133 % | regulator, tt, 1 mA, extracted |
| regulation | at most 1 % | 0.439 % | regulator, ff, 2 mA, extracted |
| vout_accuracy | at most 1 % | 0.354 % | regulator, ff, 1 mA, extracted |
| vout_accuracy_mismatch | at most 1 % | 0.229 % | regulator, tt, 1 mA, 30 mismatch samples, extracted |
| trim_end_stops | at least 1 LSB | 25 LSB | regulator, tt, 1 mA, 30 mismatch samples, extracted |
| startup_time | at most 30 us | 25.83 us | regulator, ss, 1 mA, extracted |
| psrr_10k | at least 26 dB | 47.88 dB | psrr, ss, 1 mA, extracted |
| phase_margin | at least 45 deg | 60.4 deg | loop, ff, 50 uA, extracted |
| undershoot | at most 150 mV | 27.0 mV | load_step, ff, extracted |
| ground_current | at most 40 uA | 28.25 uA | regulator, tt, 50 uA, extracted |
| bias_startup | at least 1 uA | 1.39 uA | bias_start, ss, 1 us ramp, extracted |
| model_agreement | at most 20 % | 9.67 % | model, ff, model against extracted |
| logic_bench | 0 | 0 failures | cal_logic, RTL and model |
| logic_reset | 0 | 0 unknown outputs | cal_logic, RTL in Icarus |
| flow_setup_slack | at least 0 ns | 297.57 ns | cal_flow, slow cell corner, routed |
| flow_hold_slack | at least 0 ns | 0.107 ns | cal_flow, fast cell corner, routed |
| flow_violations | 0 | 0 | cal_flow, detailed route |
| power_up_glitch (project row) | at most 0.3 V | 0.135 V | regulator, ff, 50 uA, extracted |
| calibration_time (project row) | at least 12.0 us | 12.07 us (13 cycles) | regulator, ff, 1 mA, extracted |
| calibration_time_mismatch (project row) | at least 12.0 us | 12.62 us | regulator, tt, 1 mA, 30 mismatch samples, extracted |
| psrr_10k_ffrc (project row) | at least 33 dB | 47.88 dB | psrr, ss, 1 mA, extracted |
| psrr_10k_mismatch (project row) | at least 33 dB | 57.55 dB | psrr, tt, 1 mA, 30 mismatch samples, extracted |
| gain_margin (project row) | at least 12 dB | 13.26 dB (600 ohm load) | loop, tt, 2 mA, extracted |
| calibration_ripple (project row) | at most 1 % | 0.354 % | regulator, ff, 1 mA, 20 mV at 1 MHz on VIN from the release of RST_N to the fall of CAL, extracted |
| ground_current_ffen_low (project row) | at most 31 uA | 17.53 uA | regulator, tt, 50 uA, FFEN low, extracted |
| psrr_10k_ffen_low (project row) | at least 26 dB | 28.17 dB | psrr, ss, 1 mA, FFEN low, extracted |
| phase_margin_ffen_low (project row) | at least 45 deg | 62.0 deg | loop, ff, 50 uA, FFEN low, extracted |
| ground_current_corners (project row) | at most 40 uA | 37.91 uA | regulator, ff, 50 uA, extracted |
| line_step_rise (project row) | at most 40 mV | 10.4 mV | line_step, ss, 1 mA, extracted |
| line_step_fall (project row) | at most 40 mV | 34.0 mV | line_step, ss, 1 mA, extracted |
| psrr_1m_mismatch (project row) | at least 20 dB | 22.37 dB | psrr, tt, 1 mA, 30 mismatch samples, extracted |
| offset_sigma (stretch) | at most 3 mV | 0.957 mV | offset, tt, sigma of 30 mismatch samples, extracted |
| psrr_1m (stretch) | at least 20 dB | 27.43 dB | psrr, ff, 1 mA, extracted |

The README lists these against the previous run, with the 20 uA first stage, with the margin of each before and after.

The flow places cal_logic in 121 cells of sky130_fd_sc_hd, tap cells included, with 18 flip-flops, on a 70 x 70 um die, timed at ss_100C_1v60 and ff_n40C_1v95 with a derate of 5% on every delay.

## Modes

ffrc is the only difference between the modes. The figures are from the sign-off run, except the noise and the line step, whose runs are named.

| Item | FFEN high | FFEN low | Run |
|---|---|---|---|
| Ground current at 50 uA, tt | 28.25 uA | 17.53 uA | regulator, extracted |
| PSRR at 10 kHz, tt / ss / ff | 66.7 / 47.9 / 60.8 dB | 29.8 / 28.2 / 31.5 dB | psrr, 1 mA, extracted |
| PSRR at 1 MHz, tt / ss / ff | 28.0 / 30.2 / 27.4 dB | 2.6 / 2.3 / 2.7 dB | psrr, 1 mA, extracted |
| Phase margin at 50 uA, tt / ss / ff | 65.4 / 68.9 / 60.4 deg | 65.5 / 68.8 / 62.0 deg | loop, extracted |
| Gain margin at 2 mA (600 ohm load), tt / ss / ff | 13.3 / 14.1 / 13.9 dB | 13.2 / 14.0 / 13.8 dB | loop, extracted |
| Output noise at 1 / 10 / 100 kHz, tt | 270 / 151 / 119 nV/rtHz | 102 / 72 / 64 nV/rtHz | noise, 1 mA, extracted, `signoff sim signoff/pretrimo.toml noise line_step --corner tt --at ffen=0,1` |
| Output noise, 10 Hz to 100 kHz, tt | 44.7 uV rms | 22.5 uV rms | the same run |
| VIN 1.7 to 1.95 V in 1 us, overshoot, tt | 6.7 mV | 97.2 mV | line_step, 1 mA, extracted, the same run |
| VIN 1.95 to 1.7 V in 1 us, undershoot, tt | 17.8 mV | 104.7 mV | the same run |

- ffrc's own noise reaches VOUT through O1, mostly the flicker noise of Mf, its diode and the sinks. With gm1 at half its earlier value it counts twice as much at the input, which is why the density at 1 kHz is 2.6 times that with FFEN low.
- On a falling VIN the Miller branch asks for Cc dVIN/dt, 8.1 uA for 0.25 V in 1 us at tt, while Mf can give up at most its 9.8 uA before it turns off, so the undershoot stays within 40 mV. At ss, where Cc is 12% higher and I_f 25% lower, the loop supplies the rest and the dip is 34.0 mV (line_step, ss, extracted).
- The load step's release (1 to 0.1 mA in 5 us) overshoots by 33.2 mV at tt, 32.0 mV at ss and 30.7 mV at ff (load_step, extracted, the sign-off run).

FFEN must be changed only with RST_N low. In run state at 1 mA (`signoff sim signoff/pretrimo.toml ffen_step --corner tt|ss|ff`, every block extracted, FFEN raised at 20 us and lowered at 60 us with 10 ns edges, trim code 32):

| Corner | VOUT lift on raising FFEN | VOUT dip on lowering it | Settled shift, FFEN high against low |
|---|---|---|---|
| tt | 206.2 mV | 12.0 mV | -0.49 mV |
| ss | 278.0 mV | 12.4 mV | +2.40 mV |
| ff | 199.3 mV | 10.5 mV | -2.68 mV |

Raising FFEN turns the sinks on at once while Mf's gate, and Cx with it, still sit at VIN, so the sinks pull O1 and the pass gate down until the diode's feed has pulled Mf's gate and Cx down to the diode's voltage. That transient, not the settled shift, is what binds the pin to reset. The settled shift is ffrc's difference current at O1 with the trim held, which calibration removes when the mode is set before RST_N rises.

### Ground current

Ground current at 50 uA, calibrated, every block extracted, at each corner's own supply (`signoff sim signoff/pretrimo.toml regulator --corner CORNER --at iload=5e-5 --at temp=T --samples 0`, which also runs FFEN low). FFEN high / low:

| Process, supply, passives | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 1.8 V, typical | 23.86 / 14.70 uA | 28.25 / 17.53 uA | 31.86 / 19.89 uA |
| ss, 1.7 V, high | 20.94 / 12.68 uA | 24.85 / 15.17 uA | 28.01 / 17.18 uA |
| ff, 1.95 V, low | 28.19 / 17.66 uA | 33.29 / 21.02 uA | 37.91 / 24.20 uA |

The bias is PTAT, so every current in the first stage and in ffrc rises with temperature, and the low resistors of the ff corner raise it further. The highest figure at the crossings is 36.9 uA at ff, 1.7 V, 85 C, passives low (doc/crossings.md).

![Line step](images/line_step.png)

## Model

`model/pretrimo_model.sv` is a SystemVerilog module with real-valued state, stepped every 1 ns in Icarus. A system team can run it in place of the transistors. Its parameters are read from a file that the bench `model` writes at each corner from runs of the blocks themselves. The first stage is gm1 into r1 and c_o1 with the tail current as its slew limit, characterised with ffrc in run state at O1, so r1 and c_o1 include Mf and its sink. The pass device has gm and gds that follow a power of the load current between 0.1 and 1 mA. Rz and Cc run from G to VOUT, with Cgs, Cgd, the drain capacitance, the output capacitor and the divider at VOUT. In calibration the module is the latch: it compares the input-referred residual offset of the trim code on each rise of LCLK.

| Parameter | tt | ss | ff |
|---|---|---|---|
| gm1 (uS) | 78.5 | 71.6 | 86.7 |
| r1 (Mohm) | 1.201 | 1.252 | 0.825 |
| A1 = gm1 r1 (dB) | 39.5 | 39.1 | 37.1 |
| c_o1 (pF) | 0.65 | 0.65 | 1.35 |
| i_tail (uA) | 9.72 | 6.73 | 13.07 |
| gm of the pass device at 0.1 / 1 mA (mS) | 1.73 / 15.8 | 1.96 / 20.1 | 1.72 / 13.8 |
| Cgs at 0.1 / 1 mA (pF) | 3.95 / 4.46 | 4.01 / 4.64 | 3.99 / 4.38 |
| Rz (kohm) | 8.73 | 9.62 | 7.72 |
| Cc (pF) | 32.3 | 36.1 | 28.7 |
| Output capacitor (pF) | 427.8 | 477.8 | 380.5 |
| One trim code at the input (mV) | 1.002 | 0.768 | 1.296 |

| Corner | Model undershoot | Transistor undershoot | Difference |
|---|---|---|---|
| tt | 25.33 mV | 27.03 mV | 6.3 % |
| ss | 23.90 mV | 24.85 mV | 3.8 % |
| ff | 24.42 mV | 27.03 mV | 9.7 % |

The parameters and the undershoots come from the model bench in the sign-off run, on the extracted blocks. The model holds no supply, so ffrc appears in it only through r1 and c_o1. The model leaves out the on-resistance of the O1 to G switch, the voltage dependence of the capacitances, and every pole of the first stage other than its output node. Over the calibration sweep at tt its mean VOUT error is 0.141 %, against 0.127 % for the transistors' 100 samples.

![Load step](images/load_step.png)

## Offset and trim

The pair and the mirror are sized by the area-optimal split of the offset variance, following "Noise and offset of the two-stage op-amp" (sections "Input offset voltage of the op-amp: standard deviation" and "Offset voltage: area optimization procedure"). The coefficients are fitted from the pair mismatch bench and F is measured on the amp_op bench, both on the schematic at tt. The details are in `doc/offset_sizing.md`.

| Quantity | Value |
|---|---|
| A | 56.6 (mV um)^2 |
| B | 22.4 (mV um)^2 |
| R, degeneration resistors | 2.25 (mV um)^2 |
| F = Gm3/gm1 | 0.572 (0.559 at ss, 0.601 at ff) |
| a = sqrt(B/A) | 0.629, drawn W3L3/W1L1 = 0.625 |
| Predicted untrimmed sigma | 0.93 mV |
| Offset bench, 30 samples, schematic | 0.943 mV |
| Offset bench, 30 samples, extracted (row offset_sigma) | 0.957 mV |
| Offset bench, 100 samples, extracted (`make cal-sweep`) | 0.876 mV |
| ffrc, Mf against its sinks, 30 samples, extracted (`signoff sim signoff/ffrc.toml ffrc --samples 30`, with gm1 of the model bench) | 2.54 mV at tt, 2.29 mV at ss, 2.66 mV at ff |

The calibration sweep (`doc/cal_sweep.md`, from `make cal-sweep`) ran the model with the real logic over 1,000 offsets and the transistor regulator over 100 mismatch samples, both at tt and 1 mA, with every leaf block extracted and FFEN high. The model's final codes spread from 29 to 35 and the transistors' from 25 to 38, and no draw ended at an end stop or above 1 % of VOUT error. The VOUT error was 0.141 % with a sigma of 0.029 % on the model and 0.127 % with a sigma of 0.047 % on the transistors, and at most 0.191 % and 0.229 %. The transistors spread wider because each sample also carries mismatch of the divider, the DAC units, the latch and ffrc, which the model leaves out. With gm1 halved one code is 1.0 mV at the input, twice the earlier LSB, and the codes spread over a narrower range for the same offsets.

![Calibration sweep](images/cal_sweep.png)

## Power-up

The logic holds CAL high from reset. CAL opens the switch between the first stage and the pass gate, pulls the gate to VIN and ties both amplifier inputs to VREF. VOUT stays near 0 V through its load while the search runs. After one settling cycle and two cycles for each of the six bits, CAL falls on the 13th rising clock edge after RST_N is released, about 12.6 us at 1 MHz, and the first stage then slews Cc until VOUT reaches regulation.

| Item | Figure | Run |
|---|---|---|
| Reset to the fall of CAL | 13 cycles, 12.62 us | regulator, tt, 1 mA, extracted (calibration_us) |
| VIN at 1.7 V to VOUT within 1 %, RST_N released at the crossing | 20.85 us at tt, 25.83 us at ss | regulator, 1 mA, extracted (startup_us) |
| Peak VOUT while VIN ramps in reset | 0.135 V | regulator, ff, 50 uA, extracted (power_up_glitch) |
| VOUT without a clock | 1.1 uV, CAL high, 27.9 uA from VIN (16.2 uA with FFEN low) | regulator, tt, 1 mA, clock held low, extracted |

- The output glitch comes from the bench's 1.0 V reference, which is present while VIN is still low and back-drives FB through the input switches. The G pull-up holds it below 0.3 V at every corner.
- ffrc keeps Mf's gate on its diode while CAL is high, with its filter capacitor held on a copy of the diode, so a supply still ramping at 1.95 V, or ripple on VIN, stays common to O1 and D1. With 20 mV at 1 MHz on VIN during calibration the search ends on the same code (row calibration_ripple).
- The logic's bridges in the benches drive their high level at the corner's VIN from the start of the ramp, because d_cosim's output bridge has a fixed level. The switches in the core therefore see a clean CAL earlier in the ramp than real logic on the ramping supply would give them.
- Without a clock the logic stays in its reset state, so CAL stays high and VOUT stays at 0 V. The run with the clock held low (`signoff sim signoff/pretrimo.toml regulator --corner tt --at iload=1e-3 --at clock_high=0 --samples 0`, which also ran the FFEN-low case) read VOUT at 1.1 uV from 70 to 80 us. The bench voids that run, since CAL never falls, so the figures were read from its log.

![Power-up and calibration](images/power_up.png)

## Frequency response

| Item | Figure | Run |
|---|---|---|
| PSRR at 10 kHz | 66.7 dB at tt, 47.9 dB at ss | psrr, 1 mA, extracted |
| PSRR at 1 MHz | 28.0 dB at tt, 27.4 dB at ff | psrr, 1 mA, extracted |
| Phase margin, 50 uA / 2 mA | 60.4 / 106.3 deg at ff | loop, extracted |
| Gain margin at 2 mA, 600 ohm load | 13.26 dB at tt | loop, extracted |
| Unity-gain frequency at 50 uA | 249 kHz at tt | loop, extracted |

A constant-current load of 2 mA damps the output less, and with it the gain margin at tt and ff is below the 12 dB of the project row gain_margin (design review, R49).

The rejection at 10 kHz comes from ffrc's low-frequency match, K Cx against Cc, a ratio of MIM capacitors. At 1 MHz it comes from the high-frequency match gm_f Rz Cx/(Cx + C_gv), 1.06 to 1.11 over the corners on the ffrc block bench, where the diode is fed from the bias block as in the regulator. The noise bench has no row, so CI does not run it. Its figures (section "Modes") are an estimate from `.noise` in run state with the sparse solver. ngspice has no periodic noise analysis, so the clocked calibration contributes nothing to it, and the loop is linearised at its operating point.

![PSRR](images/psrr.png)

![Loop gain and phase](images/loop.png)

## Drawn blocks

Every leaf block is drawn, and each passes DRC, LVS and one row of its own in `signoff/BLOCK.toml` at tt, ss and ff, on its extracted netlist. The areas are the bounding boxes that signoff measures. The ten blocks take 287,154 um2, of which output_cap is 237,951 um2 (83%) and the three blocks that hold MIM capacitors (output_cap, miller and ffrc) 268,085 um2 (93%). The blocks are joined into one hard macro, pretrimo_core, of 504.1 x 620.04 um, which takes 312,560 um2, 1.088 times the sum of its blocks (`signoff run signoff/pretrimo_core.toml`, which passes DRC, LVS and the LEF check and holds vout_accuracy, psrr_10k, phase_margin, gain_margin and undershoot at tt, ss and ff with the whole macro extracted). With the logic's routed macro on its 70 x 70 um die, the IP takes 317,460 um2 before the space that the integrator leaves between the two.

| Block | Area | Row on the block alone | Worst figure, extracted |
|---|---|---|---|
| error_amp | 2,416 um2 | pair_headroom at least 105 mV | 189 mV at ss |
| trim_dac | 4,833 um2 | dac_dnl at most 0.5 LSB | 0.29 LSB, 30 mismatch samples at tt |
| miller | 20,373 um2 | miller_rz at least 1.5 kohm | 7.70 kohm at ff |
| pass_device | 3,242 um2 | pass_vsg_2ma at most 1.1 V | 1.057 V at ss |
| ffrc | 9,761 um2 | ffrc_lf_match 0.9 to 1.3, ffrc_hf_match 0.91 to 1.24 | 1.164 at ff, 1.107 at tt |
| bias | 1,829 um2 | bias_unit_current 1.2 to 2.9 uA after 1 us and 1 ms ramps | 1.39 uA at ss, 2.69 uA at ff |
| latch | 1,256 um2 | latch_offset at most 15 mV | 12.75 mV at ff, 30 mismatch samples at each corner |
| cal_switches | 1,947 um2 | og_switch at most 5 kohm | 1.93 kohm at tt |
| divider | 3,546 um2 | divider_ratio at most 0.275 % | 0.068 % at ss, 30 mismatch samples at each corner |
| output_cap | 237,951 um2 | output_cap_pf at least 400 pF at tt | 427.8 pF |

The output capacitor is 225 units of 30 x 30 um. The extracted capacitance from VOUT to VSS, at 10 kHz on the output_cap bench (`signoff sim signoff/output_cap.toml output_cap --corner tt,ss,ff`), is:

| Corner | Capacitors | Output capacitance |
|---|---|---|
| tt | typical | 427.8 pF |
| ss | high | 477.8 pF |
| ff | low | 380.5 pF |

410 pF of it is the units' own (2.0 fF/um2 and 0.19 fF/um at tt). The rest is the generator's metal4 straps over the metal3 plates outside the MIM areas, which the extraction adds. The specification's 400 pF is met at typical. The loop rows are judged with the low value at ff.

| error_amp | trim_dac | miller | pass_device | ffrc |
|---|---|---|---|---|
| ![error_amp](images/error_amp.png) | ![trim_dac](images/trim_dac.png) | ![miller](images/miller.png) | ![pass_device](images/pass_device.png) | ![ffrc](images/ffrc.png) |

| bias | latch | cal_switches | divider | output_cap |
|---|---|---|---|---|
| ![bias](images/bias.png) | ![latch](images/latch.png) | ![cal_switches](images/cal_switches.png) | ![divider](images/divider.png) | ![output_cap](images/output_cap.png) |

The hard macro, with its blocks named (build/layout/pretrimo_core.gds from `make macro`):

![pretrimo_core](images/pretrimo_core.png)

## Not covered

- The rows of the regulator's own run (`signoff/pretrimo.toml`) join the extracted blocks through the schematic of `pretrimo_core` with its estimated wire loads (Cw_g, Cw_o1, Cw_d1, Cw_fb, Cw_nbias). The drawn macro's wiring is in the runs of `signoff/pretrimo_core.toml`, which hold the rows that name the extracted core at tt, ss and ff without mismatch, with capacitance extracted and no wire resistance.
- Mismatch in the regulator rows is run at tt only (30 samples in CI, 100 in the sweep), and in the latch and divider block rows at tt, ss and ff. The crossings and the 30-sample runs at ss, ff and two crossings were made outside CI and are recorded in `doc/crossings.md`, with their misses: PSRR under mismatch at ff, 1.95 V, 85 C, passives high falls to 11.8 dB at 1 MHz and 33.3 dB at 10 kHz, for a reason not yet found, and six run-state samples at the fixed trim code stop at their operating point.
- The first-stage gain with ffrc on is 37.1 dB at ff against the 38 dB budget, ffrc's current spread is 2.3 to 2.7 mV at the input against 1 mV, the unity-gain frequency at 50 uA is below its 300 to 330 kHz window, miller is 2% over its area budget, and the start-up at ss reaches 27.6 us in the worst of 30 mismatch samples against the 27 us budget. No row of the specification states these, and every row holds.
- In run state the pass-gate pull-up leaks into G at 85 C on the ff process, which puts the VOUT error at 0.50% at 1 mA and 0.59% at 2 mA at ff, 1.7 V, 85 C, passives high.
- Noise is an estimate, as stated above.
- No watchdog closes the loop if the clock never runs.
- The model is checked against the transistors on the load step only. Its calibration is the ideal latch, and its VOUT error is checked only against the sweep's distribution.
