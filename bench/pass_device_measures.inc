.control
save v(vin) v(g) i(vsense)
run
meas dc vg_2ma find v(g) when i(vsense)=2m
meas dc vin_2ma find v(vin) when i(vsense)=2m
let vsg_2ma_v = vin_2ma - vg_2ma
print vsg_2ma_v
.endc
