Offset measures on a known waveform: O1 settles 1.25 mV below INP on average, INP ramps to 0.9 V
.param vdd=1.8
.param tramp=5u
.param tstop=30u

* KNOWN OFFSET
.subckt error_amp VIN VSS INP INN O1 D1 NBIAS
Eo1 O1 shift INP VSS 1
Vos shift VSS pwl(0 0 5u 0 15u -8m 25u -1.0m 27.5u -1.5m 30u -1.0m)
.ends error_amp

Vin vin 0 pwl(0 0 {tramp} {vdd})
Vrefsrc refsrc 0 pwl(0 0 {tramp} 0.9)
Rref refsrc inp 10k
Cref inp 0 2p
Xamp vin 0 inp o1 o1 d1 nbias error_amp

.tran 20n {tstop}

.include ../../bench/offset_measures.inc
.end
