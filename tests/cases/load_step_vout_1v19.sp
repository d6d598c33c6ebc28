Load step measures on the dip waveform: VOUT at 1.19 V at the operating point, inside 1% of 1.2 V
.param vdd=1.8

* OUTPUT WAVEFORM
* The waveform starts at 1.19 V, which the operating point takes, and then runs as the
* dip waveform.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Vout VOUT VSS pwl(0 1.19 5u 1.2 7u 1.0 12u 1.203 20u 1.203 24u 1.118 35u 1.198 55u 1.201 60u 1.240 75u 1.203 90u 1.203)
.ends pretrimo_core

Vin vin 0 {vdd}
Rload vout 0 12k
Bstep vout 0 i = v(vout) * pwl(time, 0, 0, 20u, 0, 25u, 0.75m, 55u, 0.75m, 60u, 0, 1, 0)
Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/load_step_measures.inc
.end
