* Pass device that saturates at 0.99737 mA, for the model bench's servo check

* At the 1.01 mA point the servo then leaves VOUT at 0.99737 mA x 1188.1 ohm = 1.185 V, 1.25%
* under its target, while the 1 mA points stay within 0.3%.
.subckt pass_device VIN G VOUT
Bchannel VIN VOUT I = min(5m * pow(max(v(VIN, G) - 0.5, 0), 2) * (1 + 0.1 * v(VIN, VOUT)), 0.99737m)
Cgs G VIN 4p
Cgd G VOUT 1.5p
Cdb VOUT VIN 1.3p
.ends pass_device
