.control
save v(vout) v(fb) i(vout)
op

* FB is 5/6 of VOUT when the six units are equal.
let ratio = v(fb) / v(vout)
let ratio_error_pct = abs(ratio / (5 / 6) - 1) * 100
let divider_current_ua = -i(vout) * 1e6
print ratio ratio_error_pct divider_current_ua
.endc
