# Pretrimo

Pretrimo is a 1.2 V capless linear regulator for an always-on domain on SKY130. It runs from 1.7 to 1.95 V, from -40 to 85 C, and carries 50 uA to 2 mA into 400 pF of on-chip MIM capacitance. At every power-up a successive-approximation search trims the offset of the error amplifier through a 6-bit current DAC, and then the loop is closed. The calibration logic is SystemVerilog and runs inside the whole-circuit ngspice transient through d_cosim (Icarus). A feedforward path, ffrc, injects the supply ripple into the first stage's output so that the pass gate follows VIN. The static pin FFEN turns it on (high, the default) or off for a lower ground current.

```
 VREF ──────────┬───────────────────────────┐
                │ cal_switches (input mux)  │
 FB ──(run)─────┴─ INP                      │ INN
             ┌──────────────────────────────┴──┐                VIN
 bias ─NBIAS─▶ error_amp: lvt pair M1/M2,      │                 │
   │         │ pfet mirror M3/M4 on Rs, tail M7│          ┌──────┴──────┐
   │         └───D1──────────────O1────────────┘          │ pass_device │
   │             │                │                       └──────┬──────┘
   └─NBIAS─▶ trim_dac (63 units steered to D1 or O1)             │
   ffrc (FFEN) ───────────────▶ O1: VIN ripple through Mf        │
                 │                ├──(run) O1-G switch ── G ─────┤
                 │                │   (cal) G pulled to VIN      │ miller (Rz + Cc)
             latch (StrongARM) ◀── O1, D1                        ├───────── VOUT
                 │ CMP                                           │ divider (FB), output_cap
             cal_logic (SAR, d_cosim) ── CAL, EQ, LCLK, TRIM[5:0]
```

The datasheet, with ports, operating range, results, the model, power-up behaviour and the main curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

All figures in the first table come from one `signoff run signoff/pretrimo.toml` of this tree, the one that CI ran on a clean clone. Every leaf block (bias, error_amp, trim_dac, cal_switches, latch, miller, pass_device, divider, output_cap and ffrc) is simulated as extracted from its layout (capacitance only), so signoff labels every row "met" on the extracted core. The levels above, `pretrimo_core` and `pretrimo`, are schematic netlists that join the extracted blocks with estimated wire loads. The drawn macro of the whole core has its own run, with the figures that its wiring moves, in section "Hard macro". The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high) and ff (1.95 V, 85 C, low). FFEN is high unless the row says otherwise. The column "Before" is the previous sign-off run, with the 20 uA first stage, and the margins are the distance of each worst figure from its limit.

| Row | Limit | Worst figure | Before | Margin, after / before | Bench, corner |
|---|---|---|---|---|---|
| regulation_typ | at most 1 % | 0.133 % | 0.164 % | 0.867 / 0.836 % | regulator, tt, 1 mA |
| regulation | at most 1 % | 0.439 % | 0.418 % | 0.561 / 0.582 % | regulator, ff, 2 mA (0.327 % at tt, 50 uA) |
| vout_accuracy | at most 1 % | 0.354 % | 0.164 % | 0.646 / 0.836 % | regulator, ff, 1 mA |
| vout_accuracy_mismatch | at most 1 % | 0.229 % | 0.240 % | 0.771 / 0.760 % | regulator, tt, 1 mA, 30 mismatch samples |
| trim_end_stops | at least 1 LSB | 25 LSB | 26 LSB | 24 / 25 LSB | regulator, tt, 1 mA, 30 mismatch samples (codes 25 to 35) |
| startup_time | at most 30 us | 25.83 us | 26.33 us | 4.17 / 3.67 us | regulator, ss, 1 mA |
| psrr_10k | at least 26 dB | 47.9 dB | 47.3 dB | 21.9 / 21.3 dB | psrr, ss, 1 mA |
| phase_margin | at least 45 deg | 60.4 deg | 66.4 deg | 15.4 / 21.4 deg | loop, ff, 50 uA |
| undershoot | at most 150 mV | 27.0 mV | 25.8 mV | 123.0 / 124.2 mV | load_step, ff (27.0 mV at tt) |
| ground_current | at most 40 uA | 28.25 uA | 35.44 uA | 11.75 / 4.56 uA | regulator, tt, 50 uA |
| bias_startup | at least 1 uA | 1.389 uA | 1.389 uA | 0.389 / 0.389 uA | bias_start, ss, 1 us ramp |
| power_up_glitch (project row) | at most 0.3 V | 0.135 V | 0.175 V | 0.165 / 0.125 V | regulator, ff, 50 uA |
| calibration_time (project row) | at least 12.0 us | 12.07 us, 13 cycles | 12.07 us | 0.07 / 0.07 us | regulator, ff, 1 mA |
| calibration_time_mismatch (project row) | at least 12.0 us | 12.62 us | 12.62 us | 0.62 / 0.62 us | regulator, tt, 1 mA, 30 mismatch samples |
| psrr_10k_ffrc (project row) | at least 33 dB | 47.9 dB | 47.3 dB | 14.9 / 14.3 dB | psrr, ss, 1 mA |
| psrr_10k_mismatch (project row) | at least 33 dB | 57.6 dB | 49.2 dB | 24.6 / 16.2 dB | psrr, tt, 1 mA, 30 mismatch samples |
| gain_margin (project row) | at least 12 dB | 13.26 dB (600 ohm load) | 15.1 dB | 1.26 / 3.1 dB | loop, tt, 2 mA; with a constant-current load of 2 mA the row fails (design review, R49) |
| calibration_ripple (project row) | at most 1 % | 0.354 % | 0.164 % | 0.646 / 0.836 % | regulator, ff, 1 mA, 20 mV at 1 MHz on VIN during calibration |
| ground_current_ffen_low (project row) | at most 31 uA | 17.53 uA | 27.28 uA | 13.47 / 3.72 uA | regulator, tt, 50 uA, FFEN low |
| psrr_10k_ffen_low (project row) | at least 26 dB | 28.2 dB | 27.5 dB | 2.2 / 1.5 dB | psrr, ss, 1 mA, FFEN low |
| phase_margin_ffen_low (project row) | at least 45 deg | 62.0 deg | 66.6 deg | 17.0 / 21.6 deg | loop, ff, 50 uA, FFEN low |
| ground_current_corners (project row) | at most 40 uA | 37.91 uA | new row (48.2 uA at ff, 1 mA) | 2.09 uA | regulator, ff, 50 uA (28.25 at tt, 20.94 at ss) |
| line_step_rise (project row) | at most 40 mV | 10.4 mV | new row (7.8 mV at tt) | 29.6 mV | line_step, ss, 1 mA |
| line_step_fall (project row) | at most 40 mV | 34.0 mV | new row (62.1 mV at tt, 82.4 mV at ss) | 6.0 mV | line_step, ss, 1 mA (17.8 mV at tt, 9.5 mV at ff) |
| psrr_1m_mismatch (project row) | at least 20 dB | 22.4 dB | new row | 2.4 dB | psrr, tt, 1 mA, 30 mismatch samples |
| offset_sigma (stretch) | at most 3 mV | 0.957 mV | 0.948 mV | 2.04 / 2.05 mV | offset, tt, sigma of 30 mismatch samples |
| psrr_1m (stretch) | at least 20 dB | 27.4 dB, met | 9.45 dB, missed | 7.4 / -10.6 dB | psrr, ff, 1 mA (28.0 at tt, 30.2 at ss) |
| model_agreement | at most 20 % | 9.67 % | 4.5 % | 10.3 / 15.5 % | model, ff (6.28 % at tt, 3.81 % at ss), model against the same netlist |
| logic_bench | 0 | 0 failures | 0 |  | cal_logic, RTL with the model's comparator in Icarus |
| logic_reset | 0 | 0 unknown outputs | 0 |  | cal_logic, RTL in Icarus |
| flow_setup_slack | at least 0 ns | 297.57 ns | 297.57 ns |  | cal_flow, slow cell corner with 5 % derate, routed |
| flow_hold_slack | at least 0 ns | 0.107 ns | 0.107 ns |  | cal_flow, fast cell corner with 5 % derate, routed |
| flow_violations | 0 | 0 | 0 |  | cal_flow, detailed route |

The first stage now runs on half the tail current, so the ground current fell by 7.2 uA at tt and by about 10 uA at the hot corners, the supply rejection at 1 MHz went from 9.45 to 27.4 dB at its worst corner, and the falling line step at ss from 82.4 to 34.0 mV. These were paid for as follows:

- gain_margin, from 15.1 to 13.26 dB. Rz is larger, and the pass gate's own capacitance against it makes a pole that does not scale (doc/notes/scaled-rz-gate-pole.md).
- phase_margin, from 66.4 to 60.4 deg at ff, 50 uA. f_u is 2 to 7% above its earlier value, so that it is never below it at any corner or crossing.
- vout_accuracy, from 0.164 to 0.354 % at ff, 1 mA. In run state the G pull-up leaks into G at 85 C, and with gm1 halved its share at the input doubles (doc/notes/pull-up-leakage-offset.md).
- model_agreement, from 4.5 to 9.67 % at ff.

The run-state benches now take FFEN's high level from VIN, as from logic on VIN (design review, R47). PSRR at tt and ss moved by less than 0.3 dB, while at ff the rejection at 10 kHz rose from 41.1 to 60.8 dB: with FFEN held still against a rippling VIN, the leakage of ffrc's FFEN pull-up at 85 C had carried ripple into DG (psrr bench, extracted, before and after the change).

The two modes differ only in ffrc. Each figure is from the same sign-off run, except the noise and the line step (`signoff sim signoff/pretrimo.toml noise line_step --corner tt --at ffen=0,1`, every block extracted), the noise an estimate from `.noise`.

| At tt unless stated | FFEN high | FFEN low |
|---|---|---|
| Ground current at 50 uA | 28.25 uA | 17.53 uA |
| PSRR at 10 kHz, worst corner | 47.9 dB (ss) | 28.2 dB (ss) |
| PSRR at 1 MHz, worst corner | 27.4 dB (ff) | 2.29 dB (ss) |
| Phase margin at 50 uA, worst corner | 60.4 deg (ff) | 62.0 deg (ff) |
| Gain margin at 2 mA (600 ohm load), worst corner | 13.26 dB (tt) | 13.18 dB (tt) |
| VIN 1.7 to 1.95 V and back in 1 us, 1 mA | +6.7 / -17.8 mV | +97.2 / -104.7 mV |
| Output noise, 10 Hz to 100 kHz | 44.7 uV rms | 22.5 uV rms |

## Drawn blocks

Every leaf block is drawn by one Magic Tcl script in `layout/` and has a configuration of its own, `signoff/BLOCK.toml`, whose run checks DRC and LVS and holds one row on the block alone at the three corners, simulated on its extracted netlist. Rows marked with samples are judged over 30 mismatch samples at each corner named. The areas are the blocks' bounding boxes as signoff measures them, 287,154 um2 in all, of which output_cap takes 83%.

| Block | Row | Limit | Worst figure, extracted | Area |
|---|---|---|---|---|
| error_amp | pair_headroom (pair Vds at ss) | at least 105 mV | 189 mV at ss | 2,416 um2 |
| trim_dac | dac_dnl | at most 0.5 LSB | 0.29 LSB at tt, 30 samples | 4,833 um2 |
| miller | miller_rz | at least 1.5 kohm | 7.70 kohm at ff | 20,373 um2 |
| pass_device | pass_vsg_2ma | at most 1.1 V | 1.057 V at ss | 3,242 um2 |
| ffrc | ffrc_lf_match | 0.9 to 1.3 | 1.164 at ff | 9,761 um2 |
| ffrc | ffrc_hf_match (diode fed from the bias block) | 0.91 to 1.24 | 1.107 at tt (1.058 at ss) | |
| bias | bias_unit_current (1 us and 1 ms ramps) | 1.2 to 2.9 uA | 1.39 uA at ss, 2.69 uA at ff | 1,829 um2 |
| latch | latch_offset | at most 15 mV | 12.75 mV at ff, 30 samples at each corner | 1,256 um2 |
| cal_switches | og_switch (O1-G gate over the pass gate's range) | at most 5 kohm | 1.93 kohm at tt | 1,947 um2 |
| divider | divider_ratio | at most 0.275 % | 0.068 % at ss, 30 samples at each corner | 3,546 um2 |
| output_cap | output_cap_pf | at least 400 pF at tt | 427.8 pF at tt (477.8 at ss, 380.5 at ff) | 237,951 um2 |

| error_amp | trim_dac | miller | pass_device | ffrc |
|---|---|---|---|---|
| ![error_amp](doc/images/error_amp.png) | ![trim_dac](doc/images/trim_dac.png) | ![miller](doc/images/miller.png) | ![pass_device](doc/images/pass_device.png) | ![ffrc](doc/images/ffrc.png) |

| bias | latch | cal_switches | divider | output_cap |
|---|---|---|---|---|
| ![bias](doc/images/bias.png) | ![latch](doc/images/latch.png) | ![cal_switches](doc/images/cal_switches.png) | ![divider](doc/images/divider.png) | ![output_cap](doc/images/output_cap.png) |

The planted circuit faults of the bias and the divider sit in their layout scripts, since the schematics of drawn blocks are no longer simulated. One shifts the resistor's VSS tie by a strip, which grounds the middle of the bias resistor and doubles every bias current (caught by ground_current at 69.96 uA). The other draws the divider's FB bridge one strip too long, which shorts two units and puts VOUT near 1.33 V (caught by regulation_typ at 11.3 %, and it moves the model's beta).

## Hard macro

The analog core is handed over as one drawn macro, `pretrimo_core`. One Magic Tcl script, `layout/pretrimo_core.tcl`, places the ten drawn leaf blocks as subcells and joins them with straight straps that it draws itself; no router and no shared library is involved. `make macro` writes `build/layout/pretrimo_core.mag`, its GDS and its LEF (Magic's `lef write -hide -pinonly`: the pins, and one obstruction a layer over the rest), none of them committed. Its configuration, `signoff/pretrimo_core.toml`, checks DRC, LVS of the whole macro against `design/pretrimo_core.spice`, the LEF against the layout, and holds the rows of the specification that name the extracted core at tt, ss and ff, simulated on the whole macro as extracted (capacitance only): vout_accuracy, psrr_10k, phase_margin at 50 uA and 2 mA, gain_margin at 2 mA, undershoot, and psrr_1m as a stretch row. Its run ends in SIGNOFF PASS. `signoff/pretrimo.toml` still lists the ten leaf blocks and simulates them one by one, joined by the schematic of `pretrimo_core` with its estimated wire loads Cw*. `make macro` writes `build/lvs/pretrimo_core.spice`, the same netlist without those loads, and the macro's LVS compares against that, since ideal capacitors cannot match a layout.

The configuration also plants a fault in a copy of the project: `tests/faults/macro_pair_inputs_swapped.patch` makes the script land the two pair-input straps, which are drawn alike, on each other's gate track. The faulted macro is still DRC-clean (checked once with `signoff run signoff/pretrimo_core.toml --only drc` on the patched copy), and the run's faults check finds it by the macro's LVS, which reports D1 and O1 wired differently from the schematic.

![pretrimo_core](doc/images/pretrimo_core.png)

### Floor plan

output_cap lies along the bottom, turned over so that its metal4 VOUT bus faces the blocks. On the bus stand miller, mirrored so that Rz and its G end are at its right, the pass device, ffrc and trim_dac, turned round so that its code inputs face up. The latch stands on the pass device, cal_switches and error_amp on ffrc, bias on trim_dac, and the divider runs along the top edge with its VSS side outermost and its FB end beside the FB and FBIN pins.

- VOUT leaves the pass device's VOUT strap on a metal4 strap of the same 3 um width, onto the capacitor's bus, and runs to the pin on a metal5 strap 10 um wide over the capacitor's top plates, which are VOUT themselves. miller's bottom plates reach the bus on five metal3 fingers under its Z bus. The divider's VOUT end drops onto miller's bottom plates, which meet the bus through those fingers, between the pass device and the pin, so the divider senses the bus on the load current's way to the pin. By the kit's sheet resistances (technology LEF, RPERSQ 0.047 ohm for metal4 and 0.0285 ohm for metal5) the bus and the strap in parallel are about 0.47 ohm from the pass device to the pin, 0.9 mV at 2 mA.
- VIN runs up from the pass device's VIN strap in metal4 and metal5 (3 um) to an 8 um metal5 bus along the top of the macro, which feeds cal_switches, error_amp, bias and trim_dac from above and the latch and ffrc through a metal1 rail between the rows. 2 mA needs 0.3 um of metal4 and 0.2 um of metal5, five via3 cuts and one via4 (the kit's technology LEF, DCCURRENTDENSITY 6.8 and 10.17 mA/um and 0.48 and 2.49 mA a cut at 90 C). The straps are 10 to 50 times that, with 654 via3 cuts on each of the pass device's two straps and 27 via4 cuts on VIN and 32 on VOUT (counted in the GDS).
- VSS is output_cap's bottom-plate sheet (metal3). It continues into a 3.2 um margin on the left edge, where metal4 and metal5 rise to the pin. A metal2 column between the pass device and ffrc gathers the latch, ffrc, cal_switches, error_amp and the divider and drops under the VOUT bus to the sheet. miller drops to it beside the pass device, and trim_dac and bias reach its right end by a metal3 column.
- G rises from the pass device's gate bar in metal1, takes Rz's G end on the way, and crosses to cal_switches' G track on metal5, over the latch's outputs.
- O1 and D1 leave cal_switches' right side in metal3 straight into error_amp's risers, O1 hopping over D1's riser in metal4. From the latch's inputs they rise in metal4 to cal_switches' tracks, where ffrc's O1 track also rises. trim_dac's outputs leave its left side, O1 in metal4 onto ffrc's O1 track and D1 in metal3 along the gap under error_amp into its D1 riser. INP and VREF leave cal_switches side by side and reach the pair's two gate tracks the same way: metal3, a via3, metal4 over D1's riser, a via3 and a metal3 drop onto the track. INN's drop is 14 um longer than INP's, because its track is lower.
- FB leaves the divider's end at the top edge and runs no further than its pin, 17 um from FBIN's, with the divider's VSS side above it. The nearest piece of G, the end of cal_switches' own G track, is 28 um from the divider's FB end, and the LCLK column 129 um. The control lines from the latch and cal_switches (LCLK, CMP, FFEN, CAL, EQ) cross the divider's resistor bodies in metal3, 0.6 um wide, on their way to the top edge; all but FFEN are still once CAL has fallen, and FFEN is static.

| Size and area | |
|---|---|
| Bounding box (LEF SIZE) | 504.1 x 620.04 um |
| Area | 312,560 um2 (signoff's pretrimo_core.area_um2) |
| Sum of the ten blocks' bounding boxes | 287,154 um2 |
| Ratio | 1.088, against at most 1.15 |
| With the logic's routed macro (70 x 70 um die) | 317,460 um2 before the space between the two |

The top-level wiring adds capacitance to the nets it joins. From the extracted macro, against the sum of the leaf blocks' own extracted netlists (total capacitance touching each net, tt):

| Net | Leaf blocks | Whole macro | Added by the wiring | Estimated load in the schematic |
|---|---|---|---|---|
| G | 402.8 fF | 431.7 fF | 28.9 fF | Cw_g 20 fF |
| O1 | 156.5 fF | 190.9 fF | 34.4 fF | Cw_o1 10 fF |
| D1 | 69.6 fF | 104.4 fF | 34.8 fF | Cw_d1 10 fF |
| NBIAS | 211.5 fF | 233.4 fF | 21.9 fF | Cw_nbias 10 fF |
| FB | 1.9 fF | 2.8 fF | 0.9 fF | Cw_fb 5 fF |

O1 and D1 get the same 34 to 35 fF, three times the estimate. The figures that this wiring can move, each at tt, ss and ff, with every leaf block extracted and joined by the schematic (`signoff sim signoff/pretrimo.toml BENCH --corner tt,ss,ff --samples 0`) and with the whole macro extracted (`signoff run signoff/pretrimo_core.toml`):

| Figure | tt, leaves / macro | ss, leaves / macro | ff, leaves / macro |
|---|---|---|---|
| psrr_10k, 1 mA | 66.70 / 66.02 dB | 47.88 / 47.87 dB | 60.85 / 60.68 dB |
| psrr_1m, 1 mA | 28.04 / 28.13 dB | 30.21 / 30.31 dB | 27.43 / 27.61 dB |
| Phase margin, 50 uA | 65.40 / 65.29 deg | 68.92 / 68.79 deg | 60.39 / 60.26 deg |
| Gain margin, 2 mA (600 ohm load) | 13.26 / 13.29 dB | 14.08 / 14.13 dB | 13.91 / 13.93 dB |
| VOUT error, 1 mA | 0.13325 / 0.13325 % | 0.1055 / 0.1055 % | 0.3543 / 0.3543 % |
| Undershoot, 0.1 to 1 mA | 27.03 / 27.08 mV | 24.85 / 24.90 mV | 27.03 / 27.09 mV |

The largest move is 0.68 dB of psrr_10k at tt, where the margin is 40 dB; the others are under 0.2 dB, 0.15 deg and 0.06 mV, and every row keeps its margin. The VOUT error cannot move in these runs, since their extraction has no resistance. Once, outside CI, the whole macro was extracted with its wire resistance as well, from a scratch copy of the configuration that differed only by `parasitics = "rc"` on the cell (32,095 resistors; `signoff sim CONFIG regulator --corner tt --at iload=1e-3,2e-3`, about 17 minutes). Against the capacitance-only macro (`signoff sim signoff/pretrimo_core.toml regulator --corner tt --at iload=1e-3` and `2e-3`), VOUT fell by 0.33 mV at 1 mA and 0.50 mV at 2 mA, so the VOUT error at tt went from 0.133 to 0.106 % at 1 mA and from 0.086 to 0.044 % at 2 mA. That run also puts resistance inside the leaf blocks, so the shift is not the top-level wiring's alone. It is of the size estimated above for the part of the bus and strap between the fingers, where the divider senses, and the pin.

Under mismatch, 30 samples of the psrr bench on the whole macro (`signoff sim signoff/pretrimo_core.toml psrr --corner tt --samples 30`, and the same at ss, outside CI) each reached its operating point (VOUT 1.196 to 1.210 V) and gave psrr_10k of 55.4 to 80.0 dB at tt and 45.0 to 50.2 dB at ss, and psrr_1m of 24.1 to 30.9 dB at tt and 23.0 to 36.2 dB at ss. The leaf-level run's 30 samples at tt, in CI, give psrr_1m_mismatch 22.4 dB at worst. Sample by sample the two sets differ by up to 5 dB at 1 MHz (sample 1: 23.8 dB leaf-level, 29.0 dB on the macro), against 0.09 dB between their nominal runs. Whether the draws differ between the two netlists or the wiring weighs more under mismatch was not found out, so the leaf-level row stays the one that holds the samples.

### Integration

The macro's pins, in the LEF's frame (origin at the macro's lower left corner). The logic's pins are all on the top edge, the supplies on the left edge on metal5, where the chip's grid reaches them.

| Pin | Direction | Domain | Metal | Edge | Place (um) |
|---|---|---|---|---|---|
| VIN | inout, power | supply, 1.7 to 1.95 V | metal5 | left | y 596.5 to 604.5 |
| VSS | inout, ground | ground and substrate | metal5 | left | y 5.0 to 469.0 |
| VOUT | output, power | 1.2 V always-on output | metal5 | left | y 471.0 to 481.0 |
| VREF | input | analog, 1.0 V reference | metal4 | top | x 342.2 |
| FB | output | analog, divider tap (VOUT domain) | metal3 | top | x 353.4 |
| FBIN | input | analog, pair input in run state | metal4 | top | x 336.2 |
| FFEN | input | static logic level on VIN | metal3 | top | x 281.7 |
| CAL | input | logic on VIN | metal3 | top | x 283.2 |
| EQ | input | logic on VIN | metal3 | top | x 284.4 |
| LCLK | input | logic on VIN | metal3 | top | x 215.0 |
| TRIM5 to TRIM0 | input | logic on VIN | metal4 | top | x 427.5, 442.1, 456.7, 471.3, 485.9, 500.5 |
| CMP | output | logic on VIN | metal3 | top | x 267.7 |

Signal pins are 0.6 x 1.0 um at the edge. The integrator joins, between `pretrimo_core` and the logic's routed macro (`cal_logic`, from `flow/`, on the sky130_fd_sc_hd cells at VIN):

| pretrimo_core | cal_logic | Direction |
|---|---|---|
| CAL, EQ, LCLK | cal, eq, lclk | logic to core |
| TRIM5 to TRIM0 | trim[5] to trim[0] | logic to core |
| CMP | cmp | core to logic |
| VIN, VSS | the logic's VDD and VSS | one supply domain |

and at the level above: FB to FBIN (kept apart in the macro so that the loop bench can open the loop there; their pins are 17 um apart), VREF from the reference, FFEN from static logic on VIN, and CLK and RST_N to the logic. The logic's `done` output is free.

## Run time

With every block extracted the netlists hold 1,128 MOS devices, 484 of them the pass device's fingers. ngspice caps its time step at the print step when `.tran` names no maximum, so the regulator took a point every 15 ns even where nothing moves. The regulator bench now allows steps of up to 100 ns and the load step 50 ns, and the start-up measure interpolates the entry into the band (doc/notes/transient-step-cap.md). The times are ngspice alone on an idle 8-core machine, on the run decks that `signoff sim signoff/pretrimo.toml regulator --corner tt --at iload=1e-3 --samples 0` and `signoff sim signoff/pretrimo.toml load_step --corner tt` write, with every block extracted.

| Run | Before | After |
|---|---|---|
| Regulator, tt, 1 mA, 80 us with calibration | 77.3 s (5,999 points) | 47.7 s (3,082 points) |
| Load step, tt | 85.8 s (9,008 points) | 18.8 s (1,810 points) |
| CI on a clean clone, 8 cores | 13.6 min (previous design, five blocks extracted) | 16.5 min |

With the hard macro's configuration, whose run takes about 2 minutes (DRC 2 minutes beside 1.5 minutes of simulation on the extracted macro, the regulator 57 s a run at tt), CI on a clean clone of this tree took 17.1 minutes on 8 cores.

The earlier figure of 51 s a regulator run was with four blocks extracted and the old step cap. The same benches with both settings, every block extracted (`signoff sim ... --corner tt,ss,ff`, regulator at 1 mA with its ripple and FFEN-low runs, and the load step):

| Figure | Limit | tt, 20 ns / 100 ns | ss | ff |
|---|---|---|---|---|
| startup_us | 30 us | 21.1795 / 21.1841 | 26.3345 / 26.3349 | 17.7437 / 17.7439 |
| startup_us, FFEN low | 30 us | 21.3156 / 21.3201 | 26.5412 / 26.5409 | 17.8925 / 17.8926 |
| calibration_us | 12 us | 12.6184 / 12.6234 | 12.5056 / 12.5056 | 12.0701 / 12.0701 |
| vout_error_pct | 1 % | 0.16367 / 0.16367 | 0.10067 / 0.10067 | 0.02350 / 0.02350 |
| ground_current_ua | 40 uA | 35.406 / 35.406 | 25.568 / 25.568 | 48.206 / 48.206 |
| vout_ramp_peak_v | 0.3 V | 0.016872 / 0.016869 | 0.024077 / 0.024070 | 0.017844 / 0.017838 |
| undershoot_mv, 10 ns / 50 ns | 150 mV | 25.768 / 25.765 | 23.580 / 23.578 | 24.252 / 24.257 |

The largest move is 5 ns on calibration_us at tt, 0.04% of its limit.

## Design notes

The first stage runs on a 10 uA tail with Cc of 17 MIM units and Rz of 8.7 kohm (32.4 pF and 8.73 kohm at tt extracted, from the model bench of the sign-off run). Against the first 20 uA design the tail and Cc were scaled down together and Rz up, which keeps f_u, the start-up slew and the loop gain above the Miller zero, and the saving pays for ffrc. Rz stops short of twice its old value, because the pass gate's capacitance against Rz makes a pole that costs gain margin at 2 mA. The design points and their simulated figures are in the design review, section "Scaled first stage".

The mirror of the error amplifier is degenerated with res_high_po source resistors, so it carries a third of the offset variance. F = Gm3/gm1 is 0.572 at tt (0.559 at ss, 0.601 at ff) on the amp_op bench with the schematic, and the mirror is drawn at W3L3 = a W1L1 within 0.6%. The pair and mirror kept their gate areas when the tail was halved, so the predicted untrimmed sigma is 0.93 mV and the offset bench gives 0.957 mV over 30 samples on the extracted blocks (row offset_sigma). ffrc adds the spread of Mf's current against its sinks, 2.5 mV at the input at tt (`signoff sim signoff/ffrc.toml ffrc --samples 30`, extracted, with gm1 of the model bench), which the trim removes with the rest. The offset sizing (fitted mismatch coefficients, A, B, R, F, a and the areas) is in [doc/offset_sizing.md](doc/offset_sizing.md), the calibration sweep in [doc/cal_sweep.md](doc/cal_sweep.md), the design review with its recorded runs in [doc/design_review.rst](doc/design_review.rst), the crossings in [doc/crossings.md](doc/crossings.md), and the design failures met so far in `doc/notes/`.

ffrc feeds Mf, a pfet_01v8_hvt from VIN, from the gate of its own diode, and holds that gate with a MIM capacitor Cx above a corner near 600 kHz. Mf reaches O1 through an lvt cascode whose gate is also on the diode's gate, so Mf's output conductance stays off O1. Below the corner the injection is s K Cx (K = 9, Mf to diode), set against the Miller branch's s Cc, and above it gm_f Cx/(Cx + C_gv), set against 1/Rz. The first match is a ratio of capacitors and gives the rejection at 10 kHz. The second is set near 1.1 by Mf's width and tracks over the corners because the diode is fed from the bias block's U_T/R current, which gives 27.4 to 30.2 dB at 1 MHz (psrr, tt, ss and ff, extracted, the sign-off run). While CAL is high, Cx hangs on a copy of the diode and Mf's gate follows VIN, so a ramping or rippling supply during calibration stays common to O1 and D1.

The design misses some budget lines of "Pretrimo architecture" that no row states. The first-stage gain with ffrc on is 37.1 dB at ff against 38 dB (39.5 dB at tt, gm1 r1 of the model bench in the sign-off run, extracted). ffrc's current spread is 2.5 mV at the input at tt against 1 mV, set by the diode's threshold mismatch against Mf. The VOUT error at 2 mA is 0.59% at ff_1v7_hot_high (regulator, extracted, `make crossings`), where the G pull-up's leakage lands at the input (doc/notes/pull-up-leakage-offset.md). The unity-gain frequency at 50 uA, tt is 249 kHz (loop, extracted, the sign-off run), below the 300 to 330 kHz window, since the scaling held it at the built value. miller takes 20,373 um2 (`signoff run signoff/miller.toml`) against 20,000 um2 for Cc at half the tail, because the MIM generator's unit pitch is 33 x 32 um for a 30 um plate. The start-up at ss reaches 27.6 us in the worst of 30 mismatch samples (`make crossings`) against the 27 us budget, with 25.8 us on the nominal run (regulator, ss, 1 mA, extracted, the sign-off run). These are written up in the design review and `doc/notes/`.

## Setup and test

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice 45 built with d_cosim, Icarus Verilog 13, Tcl 8.6, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Netgen and KLayout are used by `signoff` for LVS and DRC. `make plots` also needs gnuplot (Debian's `gnuplot-nox`). Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

```
apt-get update
apt-get install -y make tcl
make check
```

`make check` compiles the logic, checks the generated netlists against their generator, draws the layouts and the hard macro, runs the Tcl tests in `tests/`, runs `signoff run` whole on every configuration in `signoff/` (the regulator, the ten drawn blocks and the hard macro), and prints `signoff/pending`. The regulator's configuration includes three command benches: `model` (block runs, the behavioural model and the transistor load step at each corner), `cal_logic` (the logic's self-checking testbench and reset test in Icarus) and `cal_flow` (the kit's OpenROAD flow on the logic). `.ci/run` does the same on a clean clone.

| Target | What it runs |
|---|---|
| `make` | compiles `rtl/` for d_cosim into `build/rtl/`, checks `design/trim_dac.spice` and `design/output_cap.spice` against their generators, and draws the layouts and the hard macro into `build/layout/` |
| `make layout` | runs each leaf block's `layout/BLOCK.tcl` in Magic and writes `build/layout/BLOCK.mag` and `BLOCK.gds` |
| `make macro` | runs `layout/pretrimo_core.tcl`, which writes `build/layout/pretrimo_core.mag`, its GDS and its LEF, and writes the macro's LVS netlist `build/lvs/pretrimo_core.spice` |
| `make pex` | extracts the ten drawn blocks and the macro with `signoff extract` into `build/extracted/` |
| `make plots` | runs the datasheet's benches into `build/plots` and draws `doc/images/*.png` with gnuplot, and the layouts with KLayout's Python module (`$PYTHON_EXE`) |
| `make cal-sweep` | the model with the real logic over 1,000 offsets and the transistor regulator over 100 mismatch samples at tt, written to `doc/cal_sweep.md` (outside CI, about 25 minutes on 8 cores) |
| `make model-params` | the model bench at tt, copied to `model/tt.params` for the logic bench and the sweep |
| `make typ` | the regulator (1 mA) and the load step at typical |
| `make corners CORNER=ss VIN=1.7 TEMP=-40` | the regulator at one corner, with optional supply, temperature and `ILOAD` |
| `make crossings` | every bench at the crossings of `crossings/pretrimo_crossings.toml`, then the regulator's 30 mismatch samples at ss and ff, the psrr and loop benches' 30 samples at ss, ff, ff_1v7_hot_high and ff_1v95_hot_high, with FFEN low as well for the psrr samples (outside CI, about 45 minutes on 8 cores) |
| `make mismatch-fit` | the pair and resistor mismatch bench and the offset sizing |
| `make check` | everything above that gates CI, then sign-off |

## Tree

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, and the levels `pretrimo_core` and `pretrimo` |
| `layout/` | one Magic Tcl script a leaf block, every one drawn, and `pretrimo_core.tcl`, which places and joins them into the hard macro |
| `crossings/` | the configuration of the crossings, outside CI |
| `rtl/` | `cal_logic.sv` and its d_cosim wrapper `cal_cosim.sv` |
| `model/` | the behavioural model `pretrimo_model.sv`, its load-step testbench and the typical parameters |
| `flow/` | the OpenROAD flow configuration and constraints of `cal_logic` |
| `bench/` | ngspice decks, one a bench, the Tcl scripts of the command benches and the SystemVerilog testbenches of the logic and the sweep |
| `scripts/` | the trim DAC and output capacitor netlist generators, the mismatch fit, the calibration sweep and the plot scripts |
| `tests/` | Tcl tests of the project's own measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the regulator, of each drawn block and of the hard macro, the locked limits and the pending list |
