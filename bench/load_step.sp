Load step of the regulator in run state, 0.1 to 1 mA with 5 us edges
.include ../design/pretrimo_core.spice

* SUPPLY
Vin vin 0 {vdd}

.include run_state.inc

* LOAD STEP
* The operating point settles the loop at 0.1 mA, and the step starts after 20 us more.
Iload vout 0 pwl(0 0.1m 20u 0.1m 25u 1m 55u 1m 60u 0.1m)

Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include load_step_measures.inc

* WAVEFORMS FOR THE DATASHEET
.control
wrdata load_step_wave.txt v(vout)
.endc
.end
