.control
save i(vsense) i(vin)
run
let tsample = 0.999 * time[length(time) - 1]
meas tran ibias find i(vsense) at=$&tsample
meas tran isupply find i(vin) at=$&tsample
let ibias_ua = ibias * 1e6
let isupply_ua = -isupply * 1e6
print ibias_ua isupply_ua
.endc
