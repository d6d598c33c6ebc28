.subckt miller G VOUT VSS

* NULLING RESISTOR
XRZ G Z VSS sky130_fd_pr__res_high_po w=2.85 l=41 $ 5.0 kohm, 4.5x 1/gm of the pass device at 50 uA; 13.5 dB of gain margin at 2 mA

* COMPENSATION CAPACITOR
* 36 units of 30 x 30 um, the largest plate that the layout generator draws, for 65 pF and f_u near 315 kHz.
* The top plate comes first and faces Z, so the bottom plate's capacitance to the substrate lands on VOUT.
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
XCC25 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC30 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC31 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC32 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC33 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC34 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC35 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC40 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC41 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC42 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC43 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC44 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC45 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC50 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC51 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC52 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC53 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC54 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC55 Z VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends miller
