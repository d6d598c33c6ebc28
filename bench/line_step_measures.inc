.include operating_point.inc
.control
save v(vout) v(vin)

* STEP UP AND BACK
tran 10n 100u
meas tran vout_before find v(vout) at=20u
meas tran vout_rise max v(vout) from=20u to=60u
meas tran vout_fall min v(vout) from=60u to=100u
meas tran vout_settled find v(vout) at=59u
let line_overshoot_mv = (vout_rise - vout_before) * 1e3
let line_undershoot_mv = (vout_before - vout_fall) * 1e3
let line_settled_mv = (vout_settled - vout_before) * 1e3
print line_overshoot_mv line_undershoot_mv line_settled_mv
.endc
