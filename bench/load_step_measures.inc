.control
save v(vout)

* OPERATING POINT
* A sample can converge with the pass device off and VOUT tens of volts below ground, so
* the run stops here before any figure. vout_ok stays 0 when VOUT is missing.
op
let vout_ok = 0
let vout_op_v = v(vout)
print vout_op_v
let vout_ok = abs(vout_op_v - 1.2) le 0.012
if vout_ok eq 0
  echo "false operating point: VOUT is missing or not within 1% of 1.2 V"
  quit 1
end

* STEP
tran 10n 90u
meas tran vout_before find v(vout) at=20u
meas tran vout_low min v(vout) from=20u to=55u
meas tran vout_high max v(vout) from=55u to=90u
let undershoot_mv = (vout_before - vout_low) * 1e3
let overshoot_mv = (vout_high - vout_before) * 1e3
print undershoot_mv overshoot_mv
.endc
