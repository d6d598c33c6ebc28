Bias start-up measures on a known waveform: 4 uA peak, settles at 1.7 uA
.param vdd=1.8
.param tramp=1u
.param tstop={1.2*tramp + 20u}

* KNOWN CURRENTS
* The reference current comes out of NBIAS into the sense source, and the core draws 1.5 uA more.
.subckt bias VIN VSS NBIAS
Iref VIN NBIAS pwl(0 0 1u 0 3u 4u 10u 1.7u 21.2u 1.7u)
Icore VIN VSS 1.5u
.ends bias

Vin vin 0 pwl(0 0 {tramp} {vdd})
Xbias vin 0 nbias bias
Vsense nbias 0 0

.tran {tramp/500} {tstop}

.include ../../bench/bias_start_measures.inc
.end
