Line step measures on a known network: a high-pass of VIN plus a small DC tracking term
.param vlow=1.7
.param vhigh=1.95

* KNOWN NETWORK
* VOUT = 1.2 V + 0.04 (VIN - 1.7 V) + the response of C R = 1 us to VIN. Each 1 us edge of
* 0.25 V gives 0.25 (1 - 1/e) = 158.03 mV through the high-pass. Up, VOUT peaks 158.03 + 10
* mV above 1.2 V. Down, the tracking term is back at zero when the dip peaks, so the dip is
* 158.03 mV.
.subckt pretrimo_core VIN VSS VREF FB FBIN FFEN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Chp VIN hp 1n
Rhp hp VSS 1k
Eout VOUT VSS vol = '1.2 + 0.04 * (v(VIN) - 1.7) + v(hp)'
.ends pretrimo_core

Vin vin 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 60u {vhigh} 61u {vlow})
Rload vout 0 1.2k
Xdut vin 0 vref fb fb ffen vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/line_step_measures.inc
.end
