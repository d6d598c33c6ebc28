O1-G gate resistance in run state over the pass-gate range
.include ../design/cal_switches.spice
.include ../design/pass_device.spice

* SUPPLY
Vin vin 0 {vdd}

* CONTROLS IN RUN STATE
Vlow low 0 0
Rcal low cal 100
Req low eq 100

* INPUTS OF THE MUX
* The divider tap behind its own resistance and the bench reference, both at 1.0 V.
Vfb fbsrc 0 1.0
Rfb fbsrc fbin 128k
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cinp inp 0 0.2p $ gate of M1

* D1 AT THE MIRROR DIODE
Vd1 d1src vin -1.15
Rd1 d1src d1 10k

* PASS-GATE LEVEL
* Vlevel is the level's offset from VIN, which the measures sweep. O1 is held at the level
* and G is driven 20 mV above it through 1 kohm, so the gate carries a small test current
* that Vsense reads.
Vlevel level 0 -0.8
Bo1 o1 0 v = v(vin) + v(level)
Bgate gatesrc 0 v = v(vin) + v(level) + 0.02
Vsense gatesrc drive 0
Rdrive drive g 1k

* PASS DEVICE INTO 1.2 V
* Its current at each level tells which levels G takes between 50 uA and 2 mA.
Xpass vin g vout pass_device
Vhold hold 0 1.2
Vpass vout hold 0

Xdut vin 0 cal eq o1 g d1 fbin vref inp cal_switches

.include cal_switches_measures.inc
.end
