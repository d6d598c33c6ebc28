# The pass-gate pull-up's leakage doubled its offset

With gm1 halved, the VOUT error at 1 mA rose at the hot crossings with the passives high: 0.50% at ff_1v7_hot_high against 0.086% before the first stage was scaled, 0.59% at 2 mA. It is the same with FFEN low (0.52%, regulator on the schematic), so ffrc is not the cause. In run state cal_switches' G pull-up (pfet_01v8_lvt, W=4 L=0.35, off with its gate at VIN) leaks 0.45 uA into G at 85 C on the ff process. This current flows only in run state, since the pull-up is on and G is cut off from O1 during calibration, so the trim does not remove it, and it lands at the input as 0.45 uA/gm1, about 6 mV.

Every row holds (the limit is 1%), and the error at 1 mA stays within the 6.5 mV budget. The pull-up was left as drawn, because its low threshold is what keeps the power-up glitch under 0.3 V. A standard-threshold or longer pull-up would cut the leakage but must be checked against the row power_up_glitch at ss.
