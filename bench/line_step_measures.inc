.control
save v(vout) v(vin)

* OPERATING POINT
* As in the load step, the run stops before any figure when VOUT is off.
op
let vout_ok = 0
let vout_op_v = v(vout)
print vout_op_v
let vout_ok = abs(vout_op_v - 1.2) le 0.012
if vout_ok eq 0
  echo "false operating point: VOUT is missing or not within 1% of 1.2 V"
  quit 1
end

* STEP UP AND BACK
tran 10n 100u
meas tran vout_before find v(vout) at=20u
meas tran vout_rise max v(vout) from=20u to=60u
meas tran vout_fall min v(vout) from=60u to=100u
let line_overshoot_mv = (vout_rise - vout_before) * 1e3
let line_undershoot_mv = (vout_before - vout_fall) * 1e3
print line_overshoot_mv line_undershoot_mv
.endc
