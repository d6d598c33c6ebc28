# Pretrimo

Pretrimo is a 1.2 V capless linear regulator for an always-on domain on SKY130. It runs from 1.7 to 1.95 V, from -40 to 85 C, and carries 50 uA to 2 mA into 400 pF of on-chip MIM capacitance. At every power-up a successive-approximation search trims the offset of the error amplifier through a 6-bit current DAC, and then the loop is closed. The calibration logic is SystemVerilog and runs inside the whole-circuit ngspice transient through d_cosim (Icarus).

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
                 │                ├──(run) O1-G switch ── G ─────┤
                 │                │   (cal) G pulled to VIN      │ miller (Rz + Cc)
             latch (StrongARM) ◀── O1, D1                        ├───────── VOUT
                 │ CMP                                           │ divider (FB), output_cap
             cal_logic (SAR, d_cosim) ── CAL, EQ, LCLK, TRIM[5:0]
```

The datasheet, with ports, operating range, results, the model, power-up behaviour and the main curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

All figures in the first table come from one `signoff run signoff/pretrimo.toml` of this tree. It simulates error_amp, trim_dac, miller and pass_device as extracted from their layouts (capacitance only) and the other blocks as schematic netlists (first-cut transistors with junction areas and estimated wire loads). The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high) and ff (1.95 V, 85 C, low).

| Row | Limit | Worst figure | Bench, corner, netlist |
|---|---|---|---|
| regulation_typ | at most 1 % | 0.099 % | regulator, tt, 1 mA, extracted blocks |
| regulation | at most 1 % | 0.256 % | regulator, tt, 50 uA (six runs from 0.032 %), extracted blocks |
| vout_accuracy | at most 1 % | 0.103 % | regulator, ff, 1 mA, extracted blocks |
| vout_accuracy_mismatch | at most 1 % | 0.163 % | regulator, tt, 1 mA, 30 mismatch samples, extracted blocks |
| trim_end_stops | at least 1 LSB | 27 LSB | regulator, tt, 1 mA, 30 mismatch samples, extracted blocks |
| startup_time | at most 30 us | 26.2 us | regulator, ss, 1 mA, extracted blocks |
| psrr_10k | at least 26 dB | 27.5 dB | psrr, ss, 1 mA, extracted blocks |
| phase_margin | at least 45 deg | 63.5 deg | loop, ff, 50 uA, extracted blocks |
| undershoot | at most 150 mV | 26.5 mV | load_step, tt, extracted blocks |
| ground_current | at most 40 uA | 30.4 uA | regulator, tt, 50 uA, extracted blocks |
| bias_startup | at least 1 uA | 1.41 uA | bias_start, ss, 1 ms ramp, schematic (bias is not drawn) |
| power_up_glitch (project row) | at most 0.3 V | 0.269 V | regulator, ff, 50 uA, extracted blocks |
| calibration_time (project row) | at least 12.0 us | 12.07 us, 13 cycles | regulator, ff, 1 mA, extracted blocks |
| calibration_time_mismatch (project row) | at least 12.0 us | 12.62 us | regulator, tt, 1 mA, 30 mismatch samples, extracted blocks |
| offset_sigma (stretch) | at most 3 mV | 0.93 mV | offset, tt, sigma of 30 mismatch samples, extracted error_amp and trim_dac |
| psrr_1m (stretch) | at least 20 dB | 2.1 dB, missed | psrr, ss, 1 mA, extracted blocks |
| model_agreement | at most 20 % | 4.9 % | model, tt (2.4 % at ss, 4.7 % at ff), model against extracted blocks |
| logic_bench | 0 | 0 failures | cal_logic, RTL with the model's comparator in Icarus |
| logic_reset | 0 | 0 unknown outputs | cal_logic, RTL in Icarus |
| flow_setup_slack | at least 0 ns | 297.57 ns | cal_flow, slow cell corner with 5 % derate, routed |
| flow_hold_slack | at least 0 ns | 0.107 ns | cal_flow, fast cell corner with 5 % derate, routed |
| flow_violations | 0 | 0 | cal_flow, detailed route |

Each drawn block also has a configuration of its own, `signoff/BLOCK.toml`, whose run checks DRC and LVS and holds one row on the block alone at the three corners, simulated on its extracted netlist.

| Block | Row | Limit | Worst figure | Area |
|---|---|---|---|---|
| error_amp | pair_headroom (pair Vds at ss) | at least 105 mV | 212 mV at ss | 2,795 um2 |
| trim_dac | dac_dnl | at most 0.5 LSB | 0.003 LSB at ss (no mismatch) | 4,833 um2 |
| miller | miller_rz | at least 1.5 kohm | 2.64 kohm at ff | 39,965 um2 |
| pass_device | pass_vsg_2ma | at most 1.1 V | 1.057 V at ss | 3,243 um2 |

| error_amp | trim_dac | miller | pass_device |
|---|---|---|---|
| ![error_amp](doc/images/error_amp.png) | ![trim_dac](doc/images/trim_dac.png) | ![miller](doc/images/miller.png) | ![pass_device](doc/images/pass_device.png) |

The mirror of the error amplifier is degenerated with res_high_po source resistors, so it carries a third of the offset variance. F = Gm3/gm1 is 0.562 at tt (0.546 at ss, 0.595 at ff) on the amp_op bench with the schematic, and the mirror is drawn at W3L3 = a W1L1 within 1.2%. The predicted untrimmed sigma is 0.94 mV. The offset bench gave 0.98 mV over 30 samples on the schematic, 0.934 mV over 30 samples with the extracted blocks (row offset_sigma), and 0.938 mV over 100 extracted samples in `make cal-sweep`. In the regulator run at tt, 1 mA, with the extracted blocks, the search settles on code 31 and CAL falls 13 cycles after reset. The calibration sweep over 1,000 model draws and 100 transistor samples is recorded in [doc/cal_sweep.md](doc/cal_sweep.md). The offset sizing (fitted mismatch coefficients, A, B, R, F, a and the areas) is in [doc/offset_sizing.md](doc/offset_sizing.md), the design review with its recorded runs in [doc/design_review.rst](doc/design_review.rst), the crossings in [doc/crossings.md](doc/crossings.md), and the design failures met so far in `doc/notes/`.

The design misses some budget lines of "Pretrimo architecture" that no row states. The first-stage gain is 41.1 dB against 45 dB, because the L=0.5 mirror that keeps the pair's headroom and PSRR at ss has a low output resistance. The unity-gain frequency at 50 uA, tt is 250 kHz on the schematic (241 kHz extracted), below the 300 to 330 kHz window. miller takes 39,965 um2 against the 33,000 um2 budget for Cc, because the MIM generator's unit pitch is 33 x 32 um for a 30 um plate. The ground current, which the specification states at typical, reaches 41 uA at ff (1.95 V, 85 C). These were measured on the amp_op, loop and regulator benches and the layouts, and are written up in `doc/notes/` and the review.

## Setup and test

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice 45 built with d_cosim, Icarus Verilog 13, Tcl 8.6, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Netgen and KLayout are used by `signoff` for LVS and DRC. `make plots` also needs gnuplot (Debian's `gnuplot-nox`). Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

```
apt-get install -y make tcl
make check
```

`make check` compiles the logic, checks the generated netlists against their generator, draws the layouts, runs the Tcl tests in `tests/`, runs `signoff run` whole on every configuration in `signoff/` (the regulator and the four drawn blocks), and prints `signoff/pending`. The regulator's configuration includes three command benches: `model` (block runs, the behavioural model and the transistor load step at each corner), `cal_logic` (the logic's self-checking testbench and reset test in Icarus) and `cal_flow` (the kit's OpenROAD flow on the logic). `.ci/run` does the same on a clean clone.

| Target | What it runs |
|---|---|
| `make` | compiles `rtl/` for d_cosim into `build/rtl/`, checks `design/trim_dac.spice` against its generator, and draws the layouts into `build/layout/` |
| `make layout` | runs each `layout/BLOCK.tcl` in Magic and writes `build/layout/BLOCK.mag` and `BLOCK.gds` |
| `make pex` | extracts the drawn blocks with `signoff extract` into `build/extracted/` |
| `make plots` | runs the datasheet's benches into `build/plots` and draws `doc/images/*.png` with gnuplot, and the layouts with KLayout's Python module (`$PYTHON_EXE`) |
| `make cal-sweep` | the model with the real logic over 1,000 offsets and the transistor regulator over 100 mismatch samples at tt, written to `doc/cal_sweep.md` (outside CI, about 20 minutes on 8 cores) |
| `make model-params` | the model bench at tt, copied to `model/tt.params` for the logic bench and the sweep |
| `make typ` | the regulator (1 mA) and the load step at typical |
| `make corners CORNER=ss VIN=1.7 TEMP=-40` | the regulator at one corner, with optional supply, temperature and `ILOAD` |
| `make crossings` | every bench at the crossings of `crossings/pretrimo_crossings.toml`, then the regulator's 30 mismatch samples at ss and ff, and the psrr and loop benches' 30 samples at ss, ff and ff_1v7_hot_high (outside CI, about 25 minutes on 8 cores) |
| `make mismatch-fit` | the pair and resistor mismatch bench and the offset sizing |
| `make check` | everything above that gates CI, then sign-off |

## Tree

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, and the levels `pretrimo_core` and `pretrimo` |
| `layout/` | one Magic Tcl script a drawn block |
| `crossings/` | the configuration of the crossings, outside CI |
| `rtl/` | `cal_logic.sv` and its d_cosim wrapper `cal_cosim.sv` |
| `model/` | the behavioural model `pretrimo_model.sv`, its load-step testbench and the typical parameters |
| `flow/` | the OpenROAD flow configuration and constraints of `cal_logic` |
| `bench/` | ngspice decks, one a bench, the Tcl scripts of the command benches and the SystemVerilog testbenches of the logic and the sweep |
| `scripts/` | the trim DAC netlist generator, the mismatch fit, the calibration sweep and the plot scripts |
| `tests/` | Tcl tests of the project's own measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the regulator and of each drawn block, the locked limits and the pending list |
