StrongARM latch input offset on a slow differential ramp at the calibration common mode
.include ../design/latch.spice

* Decisions on a fraction of a mV repeat only with the tighter tolerance.
.options reltol=1e-4 method=gear

* D1 sits about 1.15 V below VIN (0.55 V at ss). The ramp runs from -30 to +30 mV in 120
* decisions 0.5 mV apart, INP starting below INN.
.param vcm = {vdd - 1.15}
.param span = 30m
.param cycles = 120
.param tstop = {cycles * 1u}

* SUPPLY
Vin vin 0 {vdd}

* INPUTS
* O1 and D1 as the latch sees them: 20 kohm, about D1's diode impedance, into the node
* capacitance of the first stage, so the kickback is not held down by an ideal source.
Vinp inp_source 0 pwl(0 {vcm - span / 2} {tstop} {vcm + span / 2})
Vinn inn_source 0 pwl(0 {vcm + span / 2} {tstop} {vcm - span / 2})
Rinp inp_source inp 20k
Rinn inn_source inn 20k
Cinp inp 0 200f
Cinn inn 0 200f

* LCLK
* 1 MHz, high in the second half of each cycle, through the logic's bridge edge and 1 kohm.
Vclk clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clock_source lclk 1k

Xdut vin 0 lclk inp inn cmp latch

* CMP LOAD
* The logic's input buffer
XMloadp cmp_buffer cmp vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMloadn cmp_buffer cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.tran 2n {tstop}

.include latch_measures.inc
.end
