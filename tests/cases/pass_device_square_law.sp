Pass device measures on a known square-law device: 2 mA at Vsg = 1.0 V
.param vdd=1.8

* KNOWN DEVICE
* I = 8 mA/V^2 (Vsg - 0.5 V)^2
.subckt pass_device VIN G VOUT
Bpass VIN VOUT I = 8m * pow(max(v(VIN, G) - 0.5, 0), 2)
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
