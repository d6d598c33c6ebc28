Load step of the regulator in run state, 0.1 to 1 mA with 5 us edges
.include ../design/pretrimo_core.spice

* SUPPLY
Vin vin 0 {vdd}

.include run_state.inc

* LOAD STEP
* The operating point settles the loop at 0.1 mA, and the step starts after 20 us more.
* Both parts are conductances, 0.1 mA and 0.9 mA at 1.2 V, so neither can pull VOUT below
* ground. pwl() in a B source extends its last segment, so a last point at 1 s holds the
* step at zero after the release.
Rload vout 0 12k
Bstep vout 0 i = v(vout) * pwl(time, 0, 0, 20u, 0, 25u, 0.75m, 55u, 0.75m, 60u, 0, 1, 0)

Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include load_step_measures.inc

* WAVEFORMS FOR THE DATASHEET
.control
wrdata load_step_wave.txt v(vout)
.endc
.end
