Noise measures on the 1 kohm network: VOUT at -27.5 V at the operating point, as in the recorded false state
.param vdd=1.8

* KNOWN NETWORK
* 4kTR of 1 kohm at 27 C is 4.0713 nV/rtHz below the pole and 2.8789 at 100 kHz.
* Vdrop, noiseless, puts VOUT at -27.5 V at DC.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Vdrop VIN drop 29.3
Rseries drop VOUT 1k
Cout VOUT VSS 1.5915n
.ends pretrimo_core

Vin vin 0 dc {vdd} ac 1
Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/noise_measures.inc
.end
