.control
save v(d1) v(xamp.tail)
run
meas tran d1_avg avg v(d1) from=4u to=5u
meas tran tail_avg avg v(xamp.tail) from=4u to=5u
let pair_vds_mv = (d1_avg - tail_avg) * 1000
print pair_vds_mv
.endc
