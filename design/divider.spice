.subckt divider VOUT FB VSS

* SIX EQUAL UNITS
* One unit above FB and five below put FB at 5/6 of VOUT. At 154 kohm a unit the divider
* draws 1.3 uA, which leaves room for ffrc in the ground current. FB then sees 128 kohm, a
* pole near 1 MHz with the pair's gate. It costs about 4 deg of phase margin at 50 uA and
* adds 3 dB of gain margin at 2 mA, so it is kept (see the note on the divider pole).
XRT VOUT FB VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ 154 kohm
XRB1 FB N1 VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ equal unit
XRB2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ equal unit
XRB3 N2 N3 VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ equal unit
XRB4 N3 N4 VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ equal unit
XRB5 N4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=325 $ equal unit

.ends divider
