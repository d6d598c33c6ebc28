.control
save v(vout) v(vin) i(vin) i(vsense) v(rstsrc) v(xdut.cal) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
run

* SETTLED OUTPUT
meas tran vout_avg avg v(vout) from=70u to=80u
meas tran iin_avg avg i(vin) from=70u to=80u
meas tran iload_avg avg i(vsense) from=70u to=80u
let vout_error_pct = abs(vout_avg - 1.2) / 1.2 * 100
let ground_current_ua = (-iin_avg - iload_avg) * 1e6

* START-UP FROM THE 1.7 V CROSSING
* The last point outside the band and the next one bracket the final entry, which is
* interpolated, so that the figure does not follow the time step.
meas tran t_reset when v(rstsrc)=0.8 rise=1
let excess = abs(v(vout) - 1.2) - 0.012
let outside = excess gt 0
let exit_index = vecmax(outside * vector(length(time)))
let t_settled = time[$&exit_index]
if exit_index < length(time) - 1
  let entry_index = exit_index + 1
  let t_entry = time[$&entry_index]
  let excess_exit = excess[$&exit_index]
  let excess_entry = excess[$&entry_index]
  let t_settled = t_settled + (t_entry - t_settled) * excess_exit / (excess_exit - excess_entry)
end
let startup_us = (t_settled - t_reset) * 1e6

* OUTPUT WHILE THE LOGIC IS IN RESET
meas tran ramp_peak max v(vout) from=0 to=$&t_reset
let vout_ramp_peak_v = abs(ramp_peak)

* END OF CALIBRATION
* A logic that failed to load leaves CAL low and the loop closed at code 0, which still
* regulates. CAL must fall once after reset, else this measure fails and voids the run.
let last = length(time) - 1
let half = v(vin)[last] / 2
meas tran t_cal_end when v(xdut.cal)=$&half fall=1 from=$&t_reset
let calibration_us = (t_cal_end - t_reset) * 1e6

* LOWEST OUTPUT DURING CALIBRATION
meas tran vout_min_v min v(vout) from=$&t_reset to=$&t_cal_end

* FINAL CODE
let trim_code = 32 * (v(xdut.trim5)[last] gt half) + 16 * (v(xdut.trim4)[last] gt half) + 8 * (v(xdut.trim3)[last] gt half)
let trim_code = trim_code + 4 * (v(xdut.trim2)[last] gt half) + 2 * (v(xdut.trim1)[last] gt half) + (v(xdut.trim0)[last] gt half)
let trim_margin_codes = trim_code
if 63 - trim_code < trim_code
  let trim_margin_codes = 63 - trim_code
end

print calibration_us vout_error_pct startup_us trim_code trim_margin_codes ground_current_ua vout_min_v vout_ramp_peak_v
.endc
