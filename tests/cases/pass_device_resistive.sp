Pass device measures on a known gate-controlled resistor: 2 mA at Vsg = 0.8 V from 1.7 V
.param vdd=1.7

* KNOWN DEVICE
* I = Vsd 20 mS/V (Vsg - 0.6 V), with Vsd = 0.5 V
.subckt pass_device VIN G VOUT
Bpass VIN VOUT I = v(VIN, VOUT) * 20m * max(v(VIN, G) - 0.6, 0)
.ends pass_device

Vin vin 0 {vdd}
Vgate drive 0 0
Rgate drive g 20k
Vhold hold 0 1.2
Vsense vout hold 0
Xdut vin g vout pass_device

.dc Vgate 0 2 1m

.include ../../bench/pass_device_measures.inc
.end
