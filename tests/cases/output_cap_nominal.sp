Output capacitor measures on a known network: 400 pF with 2 ohm in series
.param vdd=1.8

* KNOWN NETWORK
.subckt output_cap VOUT VSS
Resr VOUT P 2
Cout P VSS 400p
.ends output_cap

Vdrive drive 0 dc 1.2 ac 1
Rsource drive sense 10
Vsense sense vout 0
Xdut vout 0 output_cap

.include ../../bench/output_cap_measures.inc
.end
