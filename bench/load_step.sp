Load step of the regulator in run state, 0.1 to 1 mA with 5 us edges
.include ../design/pretrimo_core.spice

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

* LOAD STEP
* The operating point settles the loop at 0.1 mA, and the step starts after 20 us more.
Iload vout 0 pwl(0 0.1m 20u 0.1m 25u 1m 55u 1m 60u 0.1m)

Xdut vin 0 vref fb fb vout cal eq lclk trim5 trim4 trim3 trim2 trim1 trim0 cmp pretrimo_core

.nodeset v(vout)=1.2

.include load_step_measures.inc
.end
