Load step measures on a known waveform: the output rises 60 mV after the step before it dips 15 mV
.param vdd=1.8

* OUTPUT WAVEFORM
* After the release it dips 30 mV before it rises 22 mV.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Vout VOUT VSS pwl(0 1.2 5u 1.2 7u 1.3 12u 1.203 20u 1.203 23u 1.263 30u 1.188 40u 1.203 55u 1.203 58u 1.173 62u 1.225 80u 1.203 90u 1.203)
.ends pretrimo_core

Vin vin 0 {vdd}
Rload vout 0 12k
Bstep vout 0 i = v(vout) * pwl(time, 0, 0, 20u, 0, 25u, 0.75m, 55u, 0.75m, 60u, 0, 1, 0)
Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/load_step_measures.inc
.end
