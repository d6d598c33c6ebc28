.control
save v(o1) v(inp)
run
meas tran o1_avg avg v(o1) from=25u to=30u
meas tran inp_avg avg v(inp) from=25u to=30u
let vos_mv = (o1_avg - inp_avg) * 1000
print vos_mv
.endc
