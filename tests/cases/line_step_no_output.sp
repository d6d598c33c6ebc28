Line step measures on a known network: VOUT missing
.param vlow=1.7
.param vhigh=1.95

.subckt pretrimo_core VIN VSS VREF FB FBIN FFEN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Chp VIN hp 1n
Rhp hp VSS 1k
Eout out VSS vol = '1.2 + v(hp)'
.ends pretrimo_core

Vin vin 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 60u {vhigh} 61u {vlow})
Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/line_step_measures.inc
.end
