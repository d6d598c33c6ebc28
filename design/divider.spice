.subckt divider VOUT FB VSS

* SIX EQUAL UNITS
* One unit above FB and five below put FB at 5/6 of VOUT.
XRT VOUT FB VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ 50 kohm, 4 uA at 1.2 V through six
XRB1 FB N1 VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ equal unit
XRB2 N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ equal unit
XRB3 N2 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ equal unit
XRB4 N3 N4 VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ equal unit
XRB5 N4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215.6 $ equal unit

.ends divider
