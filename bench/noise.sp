Output noise of the regulator in run state at 1 mA
.include ../design/pretrimo_core.spice

.param iload=1m

* SUPPLY
Vin vin 0 dc {vdd} ac 1

.include run_state.inc

* LOAD
* A resistor, so that the operating point cannot settle with the pass device off and VOUT
* pulled below ground.
Rload vout 0 {1.2/iload}

Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

* KLU gives wrong noise, so this run takes the sparse solver.
.options sparse

.include noise_measures.inc
.end
