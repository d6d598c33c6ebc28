Latch offset measures on an ideal clocked comparator that is high from +1 to +2 mV and from +4 mV
.param vdd=1.8

* IDEAL LATCH
* Decides on the rising edge of LCLK and holds until the next. The ramp below puts the
* decisions at -19.4975 mV + k x 1 mV, so CMP rises at +1.5025 mV, falls at +2.5025 mV
* and rises again at +4.5025 mV.
.subckt latch VIN VSS LCLK INP INN CMP
Bdecide decide VSS V = ((V(INP) - V(INN) > 1m && V(INP) - V(INN) < 2m) || V(INP) - V(INN) > 4m) ? 1 : 0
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
Vclk clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clock_source lclk 1k
Xdut vin 0 lclk inp inn cmp latch

.tran 2n 40u

.include ../../bench/latch_measures.inc
.end
