Loop gain of the regulator in run state, probe between FB and FBIN
.include ../design/pretrimo_core.spice

.param iload=50u

* SUPPLY
Vin vin 0 {vdd}

.include run_state.inc

* LOOP PROBE
* Voltage and current injection at the same break (Middlebrook), so the gate load on
* FBIN does not bias the result at high frequency.
Vprobe fbin fb dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* LOAD
* A resistor, so that the operating point cannot settle with the pass device off and VOUT
* pulled below ground.
Rload vout 0 {1.2/iload}

Xdut vin 0 vref fb fbin ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include loop_measures.inc

* WAVEFORMS FOR THE DATASHEET
.control
wrdata loop_wave.txt gain_db phase_deg
.endc
.end
