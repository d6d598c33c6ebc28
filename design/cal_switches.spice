.subckt cal_switches VIN VSS CAL EQ O1 G D1 FBIN VREF INP

* CONTROL BUFFERS
XMcap1 calb CAL VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ calb drives about 30 um of switch gates
XMcan1 calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMcap2 cali calb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cali drives about 36 um of switch gates
XMcan2 cali calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMeqp1 eqb EQ VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the equalizer gates are small
XMeqn1 eqb EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMeqp2 eqi eqb VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the equalizer gates are small
XMeqn2 eqi eqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* O1 TO G
* Closed in run state, where its resistance with the capacitance on O1 is a pole far above the
* unity-gain frequency. Leakage into O1 during calibration would turn into offset once the loop
* closes, so it is held to a few pA.
XMogn O1 calb G VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt carries the middle of the gate range at ss; off at negative Vgs in calibration, so minimum L
XMogp O1 cali G VIN sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ off at Vgs=0 in calibration, L=0.3 cuts its leakage into O1 at ff, 85 C; drawn as two fingers of 12

* G PULL-UP
* Must carry Cc dVIN/dt (about 6 uA) from the lowest VIN at which the pass device conducts,
* so its threshold sits below the pass device's. Its run-state leakage into G is a few nA.
XMpull G calb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so G follows VIN before the pass device can conduct on the supply ramp

* INPUT MUX
XMfbn FBIN calb INP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ FB to INP in run; lvt keeps the pole with the pair gate above 6 MHz at ss
XMfbp FBIN cali INP VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet; FB and VREF are close, so leakage is no concern
XMrfn VREF cali INP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VREF to INP during calibration, same as the FB switch
XMrfp VREF calb INP VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

* EQUALIZER
* Small to keep its charge injection on O1 small when EQ opens.
XMeqn O1 eqi D1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for the middle of the range at ss; settles O1 in tens of ns there
XMeqp O1 eqb D1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, partly cancels its injection

.ends cal_switches
