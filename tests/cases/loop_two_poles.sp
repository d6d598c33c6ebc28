Loop measures on a known loop: inverting gain of 1000 with two real poles, phase stays above -180 deg
.param vdd=1.8
.param iload=50u

* KNOWN LOOP
* T(s) = 1000 * 0.8 / ((1 + s/w1)(1 + s/w3)) with f1 = 1.5915 kHz and f3 = 9.9472 MHz. The
* pole f3 is Rout||Rload with Cload at FBIN, so a voltage ratio alone is wrong.
.subckt pretrimo_core VIN VSS VREF FB FBIN VOUT CAL EQ LCLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
Egain gain VSS FBIN VSS -1000
R1 gain pole1 100k
C1 pole1 VSS 1n
Ebuf1 buf1 VSS pole1 VSS 1
Rout buf1 FB 10k
Rload FBIN VSS 40k
Cload FBIN VSS 2p
Vout VOUT VSS 1.2
.ends pretrimo_core

Vprobe fbin fb dc 0 ac 1
Iprobe 0 fb dc 0 ac 0
Rload vout 0 {1.2/iload}
Xdut vin 0 vref fb fbin vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.include ../../bench/loop_measures.inc
.end
