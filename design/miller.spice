.subckt miller G VOUT

* NULLING RESISTOR
* The body goes to global ground, which is the substrate under the poly. The block has no VSS port.
XRZ G Z 0 sky130_fd_pr__res_high_po w=2.85 l=25 $ 3.0 kohm, 2.8x 1/gm of the pass device at 50 uA

* COMPENSATION CAPACITOR
XCC1 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ four 16.25 pF plates, 65 pF
XCC2 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90
XCC3 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90
XCC4 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=90 l=90

.ends miller
