Error amplifier input offset at trim code 32, unity gain
.include ../design/bias.spice
.include ../design/error_amp.spice
.include ../design/trim_dac.spice

.param tramp=5u
.param tstop=30u

* SUPPLY AND REFERENCE
Vin vin 0 pwl(0 0 {tramp} {vdd})
Vrefsrc refsrc 0 1.0
Rref refsrc inp 10k
Cref inp 0 2p

* TRIM CODE 32
Vhigh high 0 pwl(0 0 {tramp} {vdd})
Rtrim5 high trim5 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* FIRST STAGE IN UNITY GAIN
* O1 drives INN directly, so O1 follows INP and their difference is the input offset.
Xbias vin 0 nbias bias
Xamp vin 0 inp o1 o1 d1 nbias error_amp
Xdac vin 0 nbias trim5 trim4 trim3 trim2 trim1 trim0 d1 o1 trim_dac

* O1 LOAD
* Latch input pair and the O1-G transmission gate, as in the core.
Cw_latch o1 0 20f
Cw_gate o1 0 20f

.tran 20n {tstop}

.include offset_measures.inc
.end
