.subckt error_amp VIN VSS INP INN O1 D1 NBIAS

* INPUT PAIR
* L=4 because the lvt Early voltage stops rising beyond it, and W/L=7 puts 10 uA at
* V_TE near 65 mV. That makes W1L1 112 um2, and the mirror and Rs areas follow from it by
* the area-optimal split. Each side is two halves for a common-centroid layout.
XM1A D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M1, W/L 7 for V_TE 65 mV at 10 uA
XM1B D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M1
XM2A O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M2, matches M1
XM2B O1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ half of M2

* MIRROR
* L=0.5 because the shorter channel lowers |Vt|, which gives D1 the headroom that the
* degeneration costs at ss, 1.7 V, -40 C. The halves share an n-well at VIN.
XM3A D1 D1 S3 VIN sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ half of M3, W3L3 70 um2 = a W1L1
XM3B D1 D1 S3 VIN sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ half of M3
XM4A O1 D1 S4 VIN sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ half of M4, matches M3
XM4B O1 D1 S4 VIN sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ half of M4

* SOURCE DEGENERATION
* Rs near 4.8 kohm with the body effect of the shared well makes x = n gm3 Rs about 1.1,
* so F = Gm3/gm1 falls from 1.2 to 0.56. Each Rs is two series strips for interdigitation.
XRS3A VIN S3M VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ half of Rs3; 26 um2 a resistor, near the area optimum
XRS3B S3M S3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ half of Rs3
XRS4A VIN S4M VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ half of Rs4, matches Rs3
XRS4B S4M S4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.4 $ half of Rs4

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
.ends error_amp
