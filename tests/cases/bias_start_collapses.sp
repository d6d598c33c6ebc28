Bias start-up measures on a known waveform: starts, then falls back to 0.2 uA
.param vdd=1.8
.param tramp=1u
.param tstop={1.2*tramp + 20u}

* KNOWN CURRENTS
* The reference current comes out of NBIAS into the sense source, and the core draws 1.5 uA more.
.subckt bias VIN VSS NBIAS
Iref VIN NBIAS pwl(0 0 1u 0 2u 2u 15u 2u 18u 0.2u 21.2u 0.2u)
Icore VIN VSS 1.5u
.ends bias

Vin vin 0 pwl(0 0 {tramp} {vdd})
Xbias vin 0 nbias bias
Vsense nbias 0 0

.tran {tramp/500} {tstop}

.include ../../bench/bias_start_measures.inc
.end
