.subckt ffrc VIN VSS NBIAS FFEN CAL O1

* CONTROL INVERTERS
XMcalp calb CAL VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small switches
XMcaln calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the pfet
XMenp ffenb FFEN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static mode pin
XMenn ffenb FFEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the pfet

* NBIAS GATING
* NG carries NBIAS while FFEN is high and sits at VSS while it is low. NP follows NG only
* while CAL is high, so the precharge diode draws nothing in run state.
XMngp NBIAS FFEN NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes NBIAS, no DC current
XMngd NG ffenb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off with FFEN low
XMnpp NG CAL NP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes NG during calibration
XMnpd NP calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the precharge feed off in run state

* BIAS DIODE
* Mf and Md run at one current density, so gm_d = gm_f/9. The diode's 1/gm_d is the
* filter's resistor: (Cx + C_gv)/gm_d is matched to Rz Cc, a ratio of capacitors.
XMd DG DG VIN VIN sky130_fd_pr__pfet_01v8_hvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=84 ps=84 $ a ninth of Mf's current
XMdf DG NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 1 uA; 58 um2, four times the unit's area at half the gm1

* INJECTION
* hvt for gm/I near 22 at 9 uA. The width sets the 1 MHz match through C_gv: gm_f Rz
* Cx/(Cx + C_gv) near 1.1 at 9 kohm. Below the cascode Mf has less Vsd than the diode and
* carries less per finger, so it has 75 fingers against Md's 8.
XMf FD DG VIN VIN sky130_fd_pr__pfet_01v8_hvt w=750 l=0.5 nf=75 ad=108.8 as=108.8 pd=772 ps=772 $ gm_f near 0.2 mS at 9 uA
XMc O1 DG FD VIN sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=58 pd=418 ps=418 $ lvt and wide, so DG biases it with Vsd left for Mf; width set for the 1 MHz phase
XMs0 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ nine feed units return I_f
XMs1 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs2 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs3 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs4 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs5 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs6 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs7 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit
XMs8 O1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ unit

* FILTER CAPACITOR
* Switched to DG in run state only. During calibration it hangs on its own precharge diode,
* so DG sees only capacitance to VIN and Mf's gate follows a ramping or rippling supply.
XMxn DG calb X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well under 1/gm_d in series with Cx
XMxp DG CAL X VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the range at ss where DG is low
XCX0 X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX1 X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PRECHARGE
* A copy of Md holds Cx at DG's voltage while CAL is high, so closing the switch moves DG by
* only the diodes' mismatch.
XMp DP DP VIN VIN sky130_fd_pr__pfet_01v8_hvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=84 ps=84 $ copy of Md
XMpf DP NP VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ copy of the feed, on during calibration only
XMqn DP CAL X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, settles Cx within a cycle
XMqp DP calb X VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* FFEN LOW
XMoff DG FFEN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mf's gate to VIN, no current drawn

.ends ffrc
