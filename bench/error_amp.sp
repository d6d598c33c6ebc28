Error amplifier pair headroom in unity gain
.include ../design/error_amp.spice

* SUPPLY
Vin vin 0 {vdd}

* BIAS
* A kit diode of the bias block's output size carries the 2 uA that sets NBIAS.
Ibias vin nbias 2u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
Vrefsrc refsrc 0 1.0
Rref refsrc inp 10k

* AMPLIFIER IN UNITY GAIN
Xamp vin 0 inp o1 o1 d1 nbias error_amp

* LOADS
Cload_o1 o1 0 40f $ latch input pair and the O1-G switch
Cload_d1 d1 0 30f $ trim DAC steering pairs

.tran 10n 5u

.include error_amp_measures.inc
.end
