Miller measures on a known network: Cc = 20 pF on the G side of Rz = 1.2 kohm
.param vdd=1.8

* KNOWN NETWORK
.subckt miller G VOUT VSS
Cc G Z 20p
Rz Z VOUT 1.2k
.ends miller

Vgate drive 0 dc 0.9 ac 1
Rsource drive sense 10
Vsense sense g 0
Vout vout 0 1.2
Xdut g vout 0 miller

.include ../../bench/miller_measures.inc
.end
