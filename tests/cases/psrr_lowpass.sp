Supply rejection measures on a known network: divider of 20 with a pole at 111.7 kHz
.param vdd=1.8

* KNOWN NETWORK
* VOUT/VIN = 1/20 / (1 + s C (19k||1k)), 26.055 dB at 10 kHz and 45.12 dB at 1 MHz. Vlow, with
* no AC, puts VOUT at 0.09 V + 0.95 Vlow at DC.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Rtop VIN VOUT 19k
Rbottom VOUT low 1k
Vlow low VSS {1.11/0.95}
Cout VOUT VSS 1.5n
.ends pretrimo_core

Vin vin 0 dc {vdd} ac 1
Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/psrr_measures.inc
.end
