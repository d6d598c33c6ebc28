.subckt pass_device VIN G VOUT

* PASS ARRAY
* The kit's pfet threshold is near 1 V at ss, -40 C, so 2 mA at a gate of 0.65 V (1.7 V in) needs
* 4840 um. L=0.25 keeps the gate near 4.5 pF at 50 uA and Vsg at ff, 85 C, 50 uA near 0.49 V.
* Drawn as four rows of 121 fingers in one n-well, one line a row.
XP1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=121
XP2 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=121
XP3 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=121
XP4 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=121

.ends pass_device
