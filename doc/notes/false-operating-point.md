# False operating point under an ideal load sink

The psrr, loop, noise and load step benches loaded VOUT with an ideal current source. In run state only the pass device sources current into VOUT, and a sink forces its current whatever the node voltage, so the DC solution has a second answer with the pass device off and VOUT pulled far below ground. Nominal runs never found it, but mismatch samples did. With 30 samples at ff_1v7_hot_high (ff, 1.7 V, 85 C, passives high) 4 psrr runs converged with VOUT at -27.55 V and read psrr_10k as 7.0 dB, and 7 loop runs at 2 mA converged at -47.1 V. psrr at ff read as low as 6.2 dB. CI runs no samples of these benches, so the rows psrr_10k and phase_margin could have been judged on such a state without notice.

We now load VOUT with a resistor of 1.2 V / iload in every bench (1 mA in psrr and noise). The load step keeps 12 kohm for its 0.1 mA and adds the 0.9 mA step as a B-source conductance, `i = v(vout) * g(t)`, that ramps from zero to 0.75 mS with the same 5 us edges. A resistor or a conductance can never pull VOUT below 0 V. Note that ngspice's `pwl()` inside a B source extends its last segment, so the step needs a last point far out in time to stay at zero after the release.

Each bench that starts from an operating point of the closed loop (psrr, loop, load_step and noise) prints `vout_op_v` there and, when VOUT is missing or more than 12 mV from 1.2 V, echoes the reason and runs `quit 1` before any analysis that gives a figure. signoff reports such a run as "ngspice: exit code 1", counts it among the failed runs of a mismatch line, leaves its rows not measured and exits non-zero. A deck that only leaves its figures unprinted is also caught, but as a missing line, and `quit 1` fails the run whatever the rows ask of the bench. The load step now runs `op` before its transient so that the check comes first. The model bench's pass-device servo uses resistor loads too and stops when a servoed VOUT is more than 1% off its target.

With these changes the same samples converge:

| Run, 30 samples | Runs | Void | vout_op_v (V) | Worst figure |
|---|---|---|---|---|
| psrr, ff_1v7_hot_high | 31 | 0 | 1.1952 to 1.2006 | psrr_10k_db 26.72 |
| psrr, ff | 31 | 0 | 1.1964 to 1.2018 | psrr_10k_db 30.56 |
| loop, ff_1v7_hot_high, 50 uA and 2 mA | 62 | 0 | 1.1944 to 1.2035 | phase_margin_deg 70.87, gain_margin_db 16.81 |
| loop, ff, 50 uA and 2 mA | 62 | 0 | 1.1956 to 1.2047 | phase_margin_deg 64.09, gain_margin_db 17.57 |

The former sink decks run with the new check fail exactly the 4 psrr and 7 loop samples above. The resistor is a different small-signal load from a sink: at ff_1v7_hot_high, 2 mA the gain margin rises from 16.22 to 17.18 dB, and the load step's undershoot at tt falls from 26.49 to 25.89 mV because the step current now scales with VOUT.

`signoff sim` runs samples of the loop only at the loads given with `--at`, and at the deck's own 50 uA without it. The sampled loop runs therefore name `--at iload=5e-5,2e-3`, as `make crossings` does.
