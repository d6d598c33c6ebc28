Output capacitor impedance from VOUT with VSS grounded
.include ../design/output_cap.spice

* OUTPUT DRIVE
* VOUT sits at its regulated level, driven through a small source resistance.
Vdrive drive 0 dc 1.2 ac 1
Rsource drive sense 10
Vsense sense vout 0

Xdut vout 0 output_cap

.include output_cap_measures.inc
.end
