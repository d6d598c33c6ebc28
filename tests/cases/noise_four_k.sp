Noise measures on a known network: 4 kohm into 0.3979 nF, the same pole
.param vdd=1.8

* KNOWN NETWORK
* Twice the density of 1 kohm at every frequency.
* Vdrop, noiseless, puts VOUT at 1.2 V at DC.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Vdrop VIN drop 0.6
Rseries drop VOUT 4k
Cout VOUT VSS 0.39789n
.ends pretrimo_core

Vin vin 0 dc {vdd} ac 1
Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/noise_measures.inc
.end
