.include operating_point.inc
.control
save v(fb) v(fbin) v(vout) i(vprobe)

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

* A loop of the wrong sign can start near +180 deg, which would read as a phase margin
* above 180 deg. Its phase is taken one turn lower, so the margins come out negative.
if phase_deg[0] > 90
  let phase_deg = phase_deg - 360
end

* MARGINS
meas ac unity_gain find frequency when gain_db=0
meas ac phase_unity find phase_deg when gain_db=0
let phase_margin_deg = 180 + phase_unity
let unity_gain_khz = unity_gain / 1e3

* Where the phase stays above -180 deg up to 1 GHz, the attenuation at 1 GHz is printed
* as the gain margin, which is then a lower bound. A loop already past -180 deg at 100 Hz
* takes its gain margin there.
let past = phase_deg le -180
if phase_deg[0] le -180
  let gain_margin_db = -gain_db[0]
else
  if vecmax(past) > 0
    meas ac gain_180 find gain_db when phase_deg=-180
    let gain_margin_db = -gain_180
  else
    let gain_margin_db = -gain_db[length(gain_db) - 1]
  end
end

print phase_margin_deg gain_margin_db unity_gain_khz
.endc
