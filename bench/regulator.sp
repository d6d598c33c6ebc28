Pretrimo power-up, calibration and regulation
.include ../design/pretrimo.spice

.param iload=1m
.param tramp=20u
.param tcross={tramp*1.7/vdd}
.param tstop=80u

* SUPPLY AND REFERENCE
Vin vin 0 pwl(0 0 {tramp} {vdd})
Vrefsrc refsrc 0 1.0
Rref refsrc vref 10k
Cref vref 0 2p

* CLOCK AND RESET
* RST_N rises as VIN crosses 1.7 V, which is the ramp's end at the 1.7 V corner.
Vclk clksrc 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clksrc clk 100
Vrst rstsrc 0 pwl(0 0 {tcross} 0 {tcross+5n} {vdd})
Rrst rstsrc rst_n 100

* LOAD
Rload vout 0 {1.2/iload}

Xdut vin 0 vref clk rst_n vout pretrimo

.tran 20n {tstop}

.control
save v(vout) i(vin) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
run

* SETTLED OUTPUT
meas tran vout_avg avg v(vout) from=70u to=80u
meas tran iin_avg avg i(vin) from=70u to=80u
let vout_error_pct = abs(vout_avg - 1.2) / 1.2 * 100
let ground_current_ua = (-iin_avg - vout_avg / (1.2 / iload)) * 1e6

* START-UP
let outside = abs(v(vout) - 1.2) gt 0.012
let startup_us = (vecmax(time * outside) - tcross) * 1e6

* LOWEST OUTPUT DURING CALIBRATION
meas tran vout_min_v min v(vout) from=$&tcross to={tcross + 13u}

* FINAL CODE
let half = vdd / 2
let trim_code = 32 * (v(xdut.trim5)[length(time) - 1] gt half) + 16 * (v(xdut.trim4)[length(time) - 1] gt half)
let trim_code = trim_code + 8 * (v(xdut.trim3)[length(time) - 1] gt half) + 4 * (v(xdut.trim2)[length(time) - 1] gt half)
let trim_code = trim_code + 2 * (v(xdut.trim1)[length(time) - 1] gt half) + (v(xdut.trim0)[length(time) - 1] gt half)
let trim_margin_codes = min(trim_code, 63 - trim_code)

print vout_error_pct startup_us trim_code trim_margin_codes ground_current_ua vout_min_v
.endc
.end
