Latch offset measures on an ideal clocked comparator with LCLK held low
.param vdd=1.8

* IDEAL LATCH
* Decides on the rising edge of LCLK, which never comes.
.subckt latch VIN VSS LCLK INP INN CMP
Bdecide decide VSS V = (V(INP) - V(INN) > 3m) ? 1 : 0
Bclock clock VSS V = V(LCLK) / V(VIN)
Ain [decide clock] [decide_d clock_d] half_bridge
Aflop decide_d clock_d null null q_d qb_d flop
Aout [q_d] [q] out_bridge
Bcmp CMP VSS V = V(q) * V(VIN)
.model half_bridge adc_bridge in_low=0.5 in_high=0.5
.model flop d_dff
.model out_bridge dac_bridge out_low=0 out_high=1
.ends latch

Vin vin 0 {vdd}
Vinp inp_source 0 pwl(0 0.64 40u 0.66)
Vinn inn_source 0 pwl(0 0.66 40u 0.64)
Rinp inp_source inp 20k
Rinn inn_source inn 20k
Vclk clock_source 0 0
Rclk clock_source lclk 1k
Xdut vin 0 lclk inp inn cmp latch

.tran 2n 40u

.include ../../bench/latch_measures.inc
.end
