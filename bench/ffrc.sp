Feedforward ripple cancellation: injection into O1 against the Miller branch
.include ../design/ffrc.spice

* SUPPLY
Vin vin 0 dc {vdd} ac 1

* BIAS
* A kit diode of the bias block's output size carries the 2 uA that sets NBIAS.
Ibias vin nbias 2u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS IN RUN STATE
Vffen ffensrc 0 {vdd}
Rffen ffensrc ffen 100
Vlow low 0 0
Rcal low cal 100

* O1 HELD AT THE PASS GATE
* The source takes the injected current; G sits near 0.85 V below VIN at 1 mA.
Vo1 o1 0 {vdd - 0.85}

* MILLER BRANCH
* The miller block's schematic at the same corner, driven at G with VOUT grounded.
.include ../design/miller.spice
Vmiller mg 0 dc 0 ac 1
Xmiller mg 0 0 miller

Xdut vin 0 nbias ffen cal o1 ffrc

.include ffrc_measures.inc
.end
