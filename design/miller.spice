.subckt miller G VOUT

* NULLING RESISTOR
* The body goes to global ground, which is the substrate under the poly. The block has no VSS port.
XRZ G Z 0 sky130_fd_pr__res_high_po w=2.85 l=25 $ 3.0 kohm, 2.7x 1/gm of the pass device at 50 uA, 2.3x at ff hot

* COMPENSATION CAPACITOR
XCC1 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ quarter of 65 pF for f_u near 315 kHz
XCC2 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ quarter
XCC3 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ quarter
XCC4 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ quarter

.ends miller
