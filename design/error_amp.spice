.subckt error_amp VIN VSS INP INN O1 D1 NBIAS

* INPUT PAIR
* The pair keeps the gate area of the 20 uA design (112 um2 a side), so its mismatch is
* unchanged. W/L of 4 at the 10 uA tail puts V_TE near 62 mV and gm1 at 0.53 of the 20 uA
* design, which holds f_u just above it with Cc at 17 units. L=5.3 is past the lvt Early
* voltage's knee. Each side is two halves for a common-centroid layout.
XM1A D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10.6 l=5.3 ad=3.07 as=3.07 pd=21.78 ps=21.78 $ half of M1
XM1B D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10.6 l=5.3 ad=3.07 as=3.07 pd=21.78 ps=21.78 $ half of M1
XM2A O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10.6 l=5.3 ad=3.07 as=3.07 pd=21.78 ps=21.78 $ half of M2, matches M1
XM2B O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10.6 l=5.3 ad=3.07 as=3.07 pd=21.78 ps=21.78 $ half of M2

* MIRROR
* W3L3 stays 70 um2 = a W1L1 with W/L halved, which keeps V_TE3 near 58 mV at 5 uA. The
* halves share an n-well at VIN.
XM3A D1 D1 S3 VIN sky130_fd_pr__pfet_01v8 w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half of M3
XM3B D1 D1 S3 VIN sky130_fd_pr__pfet_01v8 w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half of M3
XM4A O1 D1 S4 VIN sky130_fd_pr__pfet_01v8 w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half of M4, matches M3
XM4B O1 D1 S4 VIN sky130_fd_pr__pfet_01v8 w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ half of M4

* SOURCE DEGENERATION
* Rs doubles with the halved current, so x = n gm3 Rs stays near 1.3, F near 0.57 and the
* drop n I_D Rs unchanged. Four series strips a side, interdigitated with the other side.
XRS3A VIN S3A VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs3, 9.6 kohm in all
XRS3B S3A S3B VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs3
XRS3C S3B S3C VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs3
XRS3D S3C S3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs3
XRS4A VIN S4A VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs4, matches Rs3
XRS4B S4A S4B VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs4
XRS4C S4B S4C VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs4
XRS4D S4C S4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ quarter of Rs4

* TAIL
* Five copies of the NBIAS diode (W=2 L=4, 2 uA) give 10 uA at its current density.
XM7_0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, fifth of the tail
XM7_1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XM7_4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
.ends error_amp
