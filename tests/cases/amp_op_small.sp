Amp operating-point measures on a known circuit: F 0.3, A1 100, pair Vds 0.3 V
.param vdd=1.8

* TEST DEVICES
* Long BSIM4 devices with default parameters stand in for the kit's, so delvto shifts a
* diode's gate by the same amount.
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b ptest w=20u l=10u
.model ptest pmos level=14 version=4.8.1
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b ntest w=20u l=10u
.model ntest nmos level=14 version=4.8.1
.ends

* KNOWN AMPLIFIER
* Each mirror half is a diode on its own current. O1 moves by F times the mean gate shift of
* the M3 halves against the M4 halves, and by -A1 times the AC drive.
.subckt error_amp VIN VSS INP DRIVE O1 D1
XM3A G3A G3A VIN VIN sky130_fd_pr__pfet_01v8
I3A G3A VSS 5u
XM3B G3B G3B VIN VIN sky130_fd_pr__pfet_01v8
I3B G3B VSS 5u

XM4A G4A G4A VIN VIN sky130_fd_pr__pfet_01v8
I4A G4A VSS 5u
XM4B G4B G4B VIN VIN sky130_fd_pr__pfet_01v8
I4B G4B VSS 5u
XM1A D1 GATE1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt
Vgate GATE1 VSS 1.0
Vtail TAIL VSS 0.2
Vdrain D1 VSS 0.5
Bo1 O1 VSS V = V(INP) + 0.002 + 0.3 * ((V(G3A) + V(G3B)) - (V(G4A) + V(G4B))) / 2 - 100 * V(DRIVE)
.ends error_amp

Vin vin 0 {vdd}
Vref inp 0 1.0
Vdrive drive 0 dc 0 ac 1
Xamp vin 0 inp drive o1 d1 error_amp

.include ../../bench/amp_op_measures.inc
.end
