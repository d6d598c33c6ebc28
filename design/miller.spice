.subckt miller G VOUT VSS

* NULLING RESISTOR
* 8.7 kohm, short of the 10 kohm that would scale with gm1, because the pass gate's own
* capacitance against Rz makes a pole that costs gain margin at 2 mA. Two strips in series.
XRZA G ZM VSS sky130_fd_pr__res_high_po w=2.85 l=37 $ half of Rz, which is 8x 1/gm of the pass device at 50 uA
XRZB ZM Z VSS sky130_fd_pr__res_high_po w=2.85 l=37 $ other half

* COMPENSATION CAPACITOR
* 17 units of 30 x 30 um against 36 in the 20 uA design, so f_u = beta gm1/(2 pi Cc) and the
* start-up slew I_tail/Cc stay. The top plate comes first and faces Z, so the bottom plate's
* capacitance to the substrate lands on VOUT.
XCC00 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC01 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC02 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC03 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC04 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC05 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC10 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC11 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC12 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC13 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC14 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC15 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC20 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC21 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC22 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC23 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC24 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends miller
