Line step of the regulator in run state, 1 mA, VIN across its whole range
.include ../design/pretrimo_core.spice

.param iload=1m
.param vlow=1.7
.param vhigh=1.95
.param tedge=1u

* SUPPLY
* 1.7 to 1.95 V and back with 1 us edges, whatever the corner's own supply.
Vin vin 0 pwl(0 {vlow} 20u {vlow} {20u + tedge} {vhigh} 60u {vhigh} {60u + tedge} {vlow})

.include run_state.inc

* LOAD
Rload vout 0 {1.2/iload}

Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include line_step_measures.inc

* WAVEFORMS FOR THE DATASHEET
.control
wrdata line_step_wave.txt v(vin) v(vout)
.endc
.end
