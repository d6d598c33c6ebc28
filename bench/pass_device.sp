Pass device source-gate voltage at 2 mA with VOUT held at 1.2 V
.include ../design/pass_device.spice

* SUPPLY
Vin vin 0 {vdd}

* GATE DRIVE
* The error amplifier's output through its output resistance.
Vgate drive 0 0
Rgate drive g 20k

* OUTPUT HELD AT 1.2 V
Vhold hold 0 1.2
Vsense vout hold 0

Xdut vin g vout pass_device

.dc Vgate 0 2 1m

.include pass_device_measures.inc
.end
