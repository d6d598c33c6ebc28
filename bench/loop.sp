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

.control
save v(fb) v(fbin) v(vout) i(vprobe)
op
print v(vout)

* VOLTAGE INJECTION
ac dec 50 100 1g
let t_voltage = -v(fb) / v(fbin)

* CURRENT INJECTION
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 100 1g
let i_forward = -i(vprobe)
let t_current = (1 - i_forward) / i_forward
let loop_gain = (ac1.t_voltage * t_current - 1) / (ac1.t_voltage + t_current + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)

* MARGINS
meas ac unity_gain find frequency when gain_db=0
meas ac phase_unity find phase_deg when gain_db=0
let phase_margin_deg = 180 + phase_unity
let unity_gain_khz = unity_gain / 1e3

* Where the phase stays above -180 deg up to 1 GHz, the attenuation at 1 GHz is printed
* as the gain margin, which is then a lower bound.
let past = phase_deg le -180
if vecmax(past) > 0
  meas ac gain_180 find gain_db when phase_deg=-180
  let gain_margin_db = -gain_180
else
  let gain_margin_db = -gain_db[length(gain_db) - 1]
end

print phase_margin_deg gain_margin_db unity_gain_khz
.endc
.end
