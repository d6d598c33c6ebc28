Loop gain of the regulator in run state, probe between FB and FBIN
.include ../design/pretrimo_core.spice

.param iload=50u

* SUPPLY AND REFERENCE
Vin vin 0 {vdd}
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cref vref 0 2p

* CONTROLS AT CODE 32
Vhigh high 0 {vdd}
Vlow low 0 0
Rcal low cal 100
Req low eq 100
Rlclk low lclk 100
Rtrim5 high trim5 100
Rtrim4 low trim4 100
Rtrim3 low trim3 100
Rtrim2 low trim2 100
Rtrim1 low trim1 100
Rtrim0 low trim0 100
Ccmp cmp 0 5f

* LOOP PROBE
* Voltage and current injection at the same break (Middlebrook), so the gate load on
* FBIN does not bias the result at high frequency.
Vprobe fbin fb dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* LOAD
Iload vout 0 {iload}

Xdut vin 0 vref fb fbin vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include loop_measures.inc
.end
