.subckt bias VIN VSS NBIAS

* PMOS MIRROR
XP1 PG PG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low output conductance at 1 uA
XP2 NG PG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP1
XP3A NBIAS PG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of XP1 for 2 uA out
XP3B NBIAS PG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit

* BETA MULTIPLIER CORE
* I = n UT ln(8) / R, near 1 uA at tt, 0.72 uA at ss cold and 1.36 uA at ff hot.
* The units are drawn as two fingers of W=8 in a 3 x 3 array with XN1 at its centre.
XN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/Id of 23 at 1 uA, weak inversion
XN2A PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 8 units of XN1
XN2B PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2C PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2D PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2E PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2F PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2G PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
XN2H PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
* Each half is drawn as two series strips of 36.5 um, interdigitated with the other half, so
* the layout has one more strip head a half. That adds about 1.5% to R and takes 1.5% off the
* extracted current.
XRA NR RM VSS sky130_fd_pr__res_high_po w=0.69 l=73 $ half of 70 kohm, sets 1 uA at tt
XRB RM VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73 $ other half

* OUTPUT DIODE
XNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBIAS reference, 2 uA

* START-UP
* The pull-up gates sit on NBIAS, so once the bias runs they pass about 10 nA (70 nA at ff hot).
* W=0.42 at L=20 has no usable ss model (negative Pclm).
XSU1 SM NBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ longest pfet, weak pull-up
XSU2 SX NBIAS SM VIN sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ stacked to halve the pull-up current
XSD SX NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once NG rises
XSS PG SX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PG down from the zero-current state

.ends bias
