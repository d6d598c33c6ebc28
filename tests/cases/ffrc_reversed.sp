FFRC measures on a known network: the same injection with its sign reversed
.param vdd=1.8

* KNOWN NETWORK
* The stand-in draws 10 uA from VIN, pushes 0.5 uA into O1 at DC and injects
* gm v s RC/(1 + s RC) into O1, with gm 0.2 mS and RC 200 ns. With Rz 5 kohm and Cc
* 64.8 pF, lf_match = gm RC/Cc = 0.6173 and the in-phase part at 4 MHz gives
* hf_match = gm Rz (w RC)^2/(1 + (w RC)^2) = 0.96193. The corner is 795.8 kHz and the
* branch corner 491.2 kHz. DG carries five times the low-passed ripple, so the gate
* division reads 1 - 5/(1 + (w RC)^2) = 0.80963.
.subckt ffrc VIN VSS NBIAS FFEN CAL O1
Rdc VIN VSS 180k
Bdc VSS O1 i = 0.5u
Ecopy copy VSS VIN VSS 1
Chp copy hp 20p
Rhp hp VSS 10k
Edg dg VSS copy hp 5
Gf O1 VSS hp VSS 0.2m
.ends ffrc

.subckt miller G VOUT VSS
Rz G Z 5k
Cc Z VOUT 64.8p
.ends miller

Vin vin 0 dc {vdd} ac 1
Vsupply vin vin_ffrc 0
Ibias vin nbias 2u
Rbias nbias 0 300k
Vffen ffen 0 {vdd}
Vcal cal 0 0
Vo1 o1 0 0.95
Vmiller mg 0 dc 0 ac 1
Xmiller mg 0 0 miller

Xdut vin_ffrc 0 nbias ffen cal o1 ffrc

.include ../../bench/ffrc_measures.inc
.end
