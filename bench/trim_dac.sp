Trim DAC step linearity over the 64 codes, D1 and O1 held at 0.6 V
.include ../design/trim_dac.spice

* SUPPLY
Vin vin 0 {vdd}

* NBIAS
* The bias block's output diode with its 2 uA.
Ibias vin nbias 2u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE PINS
* The measures set each source to 0 or to the level of VIN for every code.
Vtrim5 drive5 0 0
Vtrim4 drive4 0 0
Vtrim3 drive3 0 0
Vtrim2 drive2 0 0
Vtrim1 drive1 0 0
Vtrim0 drive0 0 0
Rtrim5 drive5 trim5 100
Rtrim4 drive4 trim4 100
Rtrim3 drive3 trim3 100
Rtrim2 drive2 trim2 100
Rtrim1 drive1 trim1 100
Rtrim0 drive0 trim0 100

* D1 AND O1
* Held near their operating point in the first stage; the sources sense the sunk currents.
Vd1 d1 0 0.6
Vo1 o1 0 0.6

Xdac vin 0 nbias trim5 trim4 trim3 trim2 trim1 trim0 d1 o1 trim_dac

.include trim_dac_measures.inc
.end
