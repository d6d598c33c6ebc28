Feedforward ripple cancellation: injection into O1 against the Miller branch
.include ../design/ffrc.spice
.include ../design/bias.spice

* SUPPLY
* ffrc draws its current through its own sense source.
Vin vin 0 dc {vdd} ac 1
Vsupply vin vin_ffrc 0

* BIAS
* The bias block itself, so that I_f follows its U_T/R at each corner as in the regulator.
Xbias vin 0 nbias bias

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

Xdut vin_ffrc 0 nbias ffen cal o1 ffrc

.include ffrc_measures.inc
.end
