Miller measures on a known network with no AC drive at G
.param vdd=1.8

* KNOWN NETWORK
.subckt miller G VOUT VSS
Rz G Z 3k
Cc Z VOUT 65p
.ends miller

Vgate drive 0 dc 0.9
Rsource drive sense 10
Vsense sense g 0
Vout vout 0 1.2
Xdut g vout 0 miller

.include ../../bench/miller_measures.inc
.end
