Bias start-up on a supply ramp
.include ../design/bias.spice

.param tramp=1u
.param tstop={1.2*tramp + 20u}

* SUPPLY
Vin vin 0 pwl(0 0 {tramp} {vdd})

Xbias vin 0 nbias bias

* NBIAS LOADS
* The error_amp tail and one reference-sized mirror, each into a pfet diode, the 63
* trim_dac sinks of three W=0.42 L=13 devices in series, and ffrc's units. The sense unit
* is the reference device's own size, so its current is the bias current.
Xtail dtail nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtail_load dtail dtail vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsense dsense dunit 0
Xunit dunit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xunit_load dsense dsense vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac0 dac0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63
Xdac1 dac1 nbias dac0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63
Xdac2 vin nbias dac1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=63
* ffrc's diode feed and eight sinks behind its FFEN switch, with FFEN high
Xffrc_switch nbias vin ffrc_gate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xffrc_units vin ffrc_gate 0 0 sky130_fd_pr__nfet_01v8 w=1.7 l=8 ad=0.49 as=0.49 pd=3.98 ps=3.98 m=9
Cw_nbias nbias 0 30f

.tran {tramp/500} {tstop}

.include bias_start_measures.inc
.end
