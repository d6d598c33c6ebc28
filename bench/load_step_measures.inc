.include operating_point.inc
.control
save v(vout)

* STEP
* Steps of up to 50 ns. The default cap of one print step (10 ns) took four times as long
* and moved the undershoot by 3 uV.
tran 10n 90u 0 50n
meas tran vout_before find v(vout) at=20u
meas tran vout_low min v(vout) from=20u to=55u
meas tran vout_high max v(vout) from=55u to=90u
let undershoot_mv = (vout_before - vout_low) * 1e3
let overshoot_mv = (vout_high - vout_before) * 1e3
print undershoot_mv overshoot_mv
.endc
