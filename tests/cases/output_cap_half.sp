Output capacitor measures on a known network: 200 pF with 0.5 ohm in series, the resistor on the VSS side
.param vdd=1.8

* KNOWN NETWORK
.subckt output_cap VOUT VSS
Cout VOUT P 200p
Resr P VSS 0.5
.ends output_cap

Vdrive drive 0 dc 1.2 ac 1
Rsource drive sense 10
Vsense sense vout 0
Xdut vout 0 output_cap

.include ../../bench/output_cap_measures.inc
.end
