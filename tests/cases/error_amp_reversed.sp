Pair headroom measures on known waveforms: D1 averages 0.39 V, below TAIL at 0.60 V, over 4 to 5 us
.param vdd=1.8

* KNOWN D1 AND TAIL
* Both move before the window, so a wrong window gives a wrong figure.
.subckt error_amp VIN VSS INP INN O1 D1 NBIAS
Eo1 O1 VSS INP VSS 1
Vd1 D1 VSS pwl(0 0.1 4u 0.40 5u 0.38)
Vtail TAIL VSS pwl(0 0.3 3u 0.3 4u 0.58 5u 0.62)
.ends error_amp

Vin vin 0 {vdd}
Vrefsrc refsrc 0 1.0
Rref refsrc inp 10k
Xamp vin 0 inp o1 o1 d1 nbias error_amp
Cload_o1 o1 0 40f
Cload_d1 d1 0 30f

.tran 10n 5u

.include ../../bench/error_amp_measures.inc
.end
