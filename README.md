# Pretrimo

Pretrimo is a 1.2 V capless linear regulator for an always-on domain on SKY130. It runs from 1.7 to 1.95 V, from -40 to 85 C, and carries 50 uA to 2 mA into 400 pF of on-chip MIM capacitance. At every power-up a successive-approximation search trims the offset of the error amplifier through a 6-bit current DAC, and then the loop is closed. The calibration logic is SystemVerilog and runs inside the whole-circuit ngspice transient through d_cosim (Icarus).

```
 VREF ──────────┬───────────────────────────┐
                │ cal_switches (input mux)  │
 FB ──(run)─────┴─ INP                      │ INN
             ┌──────────────────────────────┴──┐                VIN
 bias ─NBIAS─▶ error_amp: lvt pair M1/M2,      │                 │
   │         │ pfet mirror M3/M4, tail M7      │          ┌──────┴──────┐
   │         └───D1──────────────O1────────────┘          │ pass_device │
   │             │                │                       └──────┬──────┘
   └─NBIAS─▶ trim_dac (63 units steered to D1 or O1)             │
                 │                ├──(run) O1-G switch ── G ─────┤
                 │                │   (cal) G pulled to VIN      │ miller (Rz + Cc)
             latch (StrongARM) ◀── O1, D1                        ├───────── VOUT
                 │ CMP                                           │ divider (FB), output_cap
             cal_logic (SAR, d_cosim) ── CAL, EQ, LCLK, TRIM[5:0]
```

## Results

All figures below come from one `signoff run signoff/pretrimo.toml` of this tree, which simulates the schematic netlists of every block (first-cut transistors with junction areas and estimated wire loads). No block is drawn yet, so none of them is from an extracted layout, including the rows that the specification states on the extracted core. The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, resistors and capacitors high) and ff (1.95 V, 85 C, low).

| Row | Limit | Worst figure | Bench, corner, netlist |
|---|---|---|---|
| regulation_typ | at most 1 % | 0.122 % | regulator, tt, 1 mA, schematic |
| regulation | at most 1 % | 0.343 % | regulator, ff, 50 uA (six runs from 0.067 %), schematic |
| vout_accuracy | at most 1 % | 0.183 % | regulator, ff, 1 mA, schematic (extracted core not yet drawn) |
| vout_accuracy_mismatch | at most 1 % | 0.160 % | regulator, tt, 1 mA, 30 mismatch samples, schematic |
| trim_end_stops | at least 1 LSB | 26 LSB (codes 26 to 36) | regulator, tt, 1 mA, 30 mismatch samples, schematic |
| startup_time | at most 30 us | 25.5 us | regulator, ss, 1 mA, schematic |
| psrr_10k | at least 26 dB | 27.9 dB | psrr, ss, 1 mA, schematic (extracted core not yet drawn) |
| phase_margin | at least 45 deg | 62.1 deg | loop, ff, 50 uA, schematic (extracted core not yet drawn) |
| undershoot | at most 150 mV | 25.6 mV | load_step, tt, schematic |
| ground_current | at most 40 uA | 30.4 uA | regulator, tt, 50 uA, schematic |
| bias_startup | at least 1 uA | 1.41 uA | bias_start, ss, 1 ms ramp, schematic |
| offset_sigma (stretch) | at most 3 mV | 1.26 mV | offset, tt, sigma of 30 mismatch samples, schematic |
| psrr_1m (stretch) | at least 20 dB | 2.2 dB, missed | psrr, ss, 1 mA, schematic |
| model_agreement | at most 20 % | not built | model |
| logic_bench, logic_reset | 0 | not built | cal_logic |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not built | cal_flow |

At typical, 1 mA, the search settles on code 31 and CAL falls 13 cycles after reset. The offset sizing (fitted mismatch coefficients, A, B, F, a, W1L1 and W3L3) is in [doc/offset_sizing.md](doc/offset_sizing.md), the design review with its recorded corner runs in [doc/design_review.rst](doc/design_review.rst), and the design failures met so far in `doc/notes/`.

The first cut misses some budget lines of "Pretrimo architecture" that no row states. The first-stage gain is 42.7 dB against 50 dB, because the lvt Early voltage caps it. The mirror Vsg is 1.15 V at ss, -40 C against 1.05 V, because the pfet_01v8 threshold is near 1 V. The unity-gain frequency at 50 uA, tt is 252 kHz, below the 300 to 330 kHz window. These were measured on scratch decks of the blocks and on the loop bench, and are written up in `doc/notes/`.

## Setup and test

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice 45 built with d_cosim, Icarus Verilog 13, Tcl 8.6 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

```
apt-get install -y make tcl
make check
```

`make check` compiles the logic, checks the generated netlists against their generator, runs the Tcl tests in `tests/`, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` does the same on a clean clone.

| Target | What it runs |
|---|---|
| `make` | compiles `rtl/` for d_cosim into `build/rtl/` and checks `design/trim_dac.spice` against its generator |
| `make typ` | the regulator (1 mA) and the load step at typical |
| `make corners CORNER=ss VIN=1.7 TEMP=-40` | the regulator at one corner, with optional supply, temperature and `ILOAD` |
| `make mismatch-fit` | the pair mismatch bench and the offset sizing |
| `make check` | everything above that gates CI, then sign-off |

## Tree

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, and the levels `pretrimo_core` and `pretrimo` |
| `rtl/` | `cal_logic.sv` and its d_cosim wrapper `cal_cosim.sv` |
| `bench/` | ngspice decks, one a bench |
| `scripts/` | the trim DAC netlist generator and the mismatch fit |
| `tests/` | Tcl tests of the project's own measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
