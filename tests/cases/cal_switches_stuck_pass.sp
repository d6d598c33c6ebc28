O1-G gate measures with a pass device that never falls below 50 uA
.param vdd=1.8

* KNOWN GATE
* A plain 2 kohm.
.subckt cal_switches VIN VSS CAL EQ O1 G D1 FBIN VREF INP
Bsw G O1 i = (v(G) - v(O1)) / 2e3
Rmux FBIN INP 1k
.ends cal_switches

* KNOWN PASS DEVICE
* 100 uA more than the known device, and never less, so the range has no 50 uA end.
.subckt pass_device VIN G VOUT
Bpass VIN VOUT i = 1e-4 + 6.5e-3 * max(v(VIN) - v(G) - 0.5975, 0)
.ends pass_device

Vin vin 0 {vdd}
Vlow low 0 0
Rcal low cal 100
Req low eq 100
Vfb fbsrc 0 1.0
Rfb fbsrc fbin 128k
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cinp inp 0 0.2p
Vd1 d1src vin -1.15
Rd1 d1src d1 10k

Vlevel level 0 -0.8
Bo1 o1 0 v = v(vin) + v(level)
Bgate gatesrc 0 v = v(vin) + v(level) + 0.02
Vsense gatesrc drive 0
Rdrive drive g 1k

Xpass vin g vout pass_device
Vhold hold 0 1.2
Vpass vout hold 0

Xdut vin 0 cal eq o1 g d1 fbin vref inp cal_switches

.include ../../bench/cal_switches_measures.inc
.end
