Pretrimo power-up, calibration and regulation
.include ../design/pretrimo.spice

.param iload=1m
.param tramp=20u
.param vreset=1.7
.param tcross={tramp*vreset/vdd}
.param clock_high={vdd}

* SUPPLY AND REFERENCE
Vin vramp 0 pwl(0 0 {tramp} {vdd})
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cref vref 0 2p

* CLOCK AND RESET
* RST_N rises as VIN crosses vreset (1.7 V, the ramp's end at the 1.7 V corner).
* vreset and clock_high are changed only for the recorded runs of a late reset and no clock.
Vclk clksrc 0 pulse(0 {clock_high} 0.5u 5n 5n 495n 1u)
Rclk clksrc clk 100
Vrst rstsrc 0 pwl(0 0 {tcross} 0 {tcross+5n} {vdd})
Rrst rstsrc rst_n 100

* RIPPLE DURING CALIBRATION
* A sine of {ripple} at 1 MHz rides on VIN from the release of RST_N until CAL falls.
.param ripple=0
Bripple vin vramp v = {ripple} * sin(2 * pi * 1e6 * (time - {tcross})) * (time > {tcross}) * (v(xdut.cal) > {vdd / 2})

* MODE
* FFEN is static. Rows that run with ffrc off set ffen to 0. Its high level follows VIN, ramp
* and ripple, as from logic on VIN.
.param ffen=1
Effen ffensrc 0 vin 0 {ffen}
Rffen ffensrc ffen 100

* LOAD
* A resistor, never a current sink: the pass device is off during calibration.
Vsense vout vload 0
Rload vload 0 {1.2/iload}

Xdut vin 0 vref clk rst_n ffen vout pretrimo

* Steps of up to 100 ns between the clock's edges. The default cap of one print step (20 ns)
* took twice the time and moved no figure by more than 0.1% of its limit.
.tran 20n 80u 0 100n

.include regulator_measures.inc

* WAVEFORMS FOR THE DATASHEET
.control
wrdata regulator_wave.txt v(vin) v(vout) v(xdut.cal) v(rstsrc)
.endc
.end
