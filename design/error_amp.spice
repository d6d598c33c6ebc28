.subckt error_amp VIN VSS INP INN O1 D1 NBIAS

* INPUT PAIR
* L=4 because the lvt Early voltage stops rising beyond it, and W/L=7 puts 10 uA at
* V_TE near 65 mV. That makes W1L1 112 um2, twice the area-optimal 58 um2, so the mirror
* needs less than its optimal 75 um2. Each side is two halves for a common-centroid layout.
XM1A D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M1, W/L 7 for V_TE 65 mV at 10 uA
XM1B D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M1
XM2A O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M2, matches M1
XM2B O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M2

* MIRROR
* Close to weak inversion (V_TE3 about 62 mV) with L=1 to keep Vsg low, because pfet_01v8
* has |Vt| near 1 V. Longer L gains output resistance but costs D1 headroom at ss, -40 C.
XM3A D1 D1 VIN VIN sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ half of M3, W3L3 70 um2 for 1.4 mV sigma with the pair
XM3B D1 D1 VIN VIN sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ half of M3
XM4A O1 D1 VIN VIN sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ half of M4, matches M3
XM4B O1 D1 VIN VIN sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ half of M4

* TAIL
* Ten copies of the NBIAS diode (W=2 L=4, 2 uA) give 20 uA at its current density.
XM7_0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, tenth of the tail
XM7_1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_7 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_8 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_9 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA

* WIRING
Cw_tail TAIL VSS 10f
Cw_d1 D1 VSS 10f
Cw_o1 O1 VSS 10f
Cw_nbias NBIAS VSS 10f
.ends error_amp
