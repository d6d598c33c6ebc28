FFEN raised and lowered in run state at 1 mA, trim code 32
.include ../design/pretrimo_core.spice

.param iload=1m

* SUPPLY
Vin vin 0 {vdd}

.include run_controls.inc

* MODE
* Raised at 20 us and lowered at 60 us with 10 ns edges, from the logic's VIN-high level.
Vffen ffensrc 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)
Rffen ffensrc ffen 100

* LOAD
Rload vout 0 {1.2/iload}

Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

* WAVEFORMS FOR THE DATASHEET
* Saved ahead of the operating point and the measures, which save VOUT and VIN alone.
.control
save v(ffen) v(vout)
.endc

* The line step's measures read the same windows: the rise after 20 us, the dip after 60 us
* and the settled shift at 59 us.
.include line_step_measures.inc

.control
wrdata ffen_step_wave.txt v(ffen) v(vout)
.endc
.end
