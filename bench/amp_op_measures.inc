.control

* OPERATING POINT
op
let vte1_mv = 1000 * abs(@m.xamp.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xamp.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm])
let vte3_mv = 1000 * abs(@m.xamp.xm3a.msky130_fd_pr__pfet_01v8[id] / @m.xamp.xm3a.msky130_fd_pr__pfet_01v8[gm])
let current_ratio = abs(@m.xamp.xm3a.msky130_fd_pr__pfet_01v8[id] / @m.xamp.xm1a.msky130_fd_pr__nfet_01v8_lvt[id])
let pair_vds_mv = 1000 * @m.xamp.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
let pair_vdsat_mv = 1000 * @m.xamp.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_headroom_mv = pair_vds_mv - pair_vdsat_mv
print vte1_mv vte3_mv current_ratio pair_vds_mv pair_vdsat_mv pair_headroom_mv

* MIRROR SHARE F
* F is the input shift per volt in series with M3's gate, applied as a threshold shift of
* both M3 halves. alter re-derives an instance and moves its threshold by a few mV away
* from 27 C, so all four mirror halves are altered first and F is taken over +-1 mV.
alter @m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xamp.xm4a.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xamp.xm4b.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
let shift_up = (@m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] + @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto]) / 2
op
let vos_up = v(o1) - v(inp)
alter @m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] = -1e-3
alter @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto] = -1e-3
let shift_down = (@m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] + @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto]) / 2
op
let vos_down = v(o1) - v(inp)
let f_mirror = abs((op2.vos_up - vos_down) / (op1.shift_up - op2.shift_down))
print f_mirror

* OPEN-LOOP GAIN
alter @m.xamp.xm3a.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xamp.xm3b.msky130_fd_pr__pfet_01v8[delvto] = 0
ac lin 1 1 1
let a1_db = db(v(o1))
print a1_db
.endc
