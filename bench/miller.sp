Miller network impedance from the pass gate with VOUT at AC ground
.include ../design/miller.spice

* PASS GATE DRIVE
* G sits near its regulating level, one pass-device Vsg below VIN.
Vgate drive 0 dc {vdd - 0.9} ac 1
Rsource drive sense 10
Vsense sense g 0

* OUTPUT AT AC GROUND
Vout vout 0 1.2

Xdut g vout 0 miller

.include miller_measures.inc
.end
