Pass device measures on a known device that never reaches 2 mA
.param vdd=1.8

* KNOWN DEVICE
* Square law as in the square_law case, limited to 1 mA
.subckt pass_device VIN G VOUT
Bpass VIN VOUT I = min(8m * pow(max(v(VIN, G) - 0.5, 0), 2), 1m)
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
