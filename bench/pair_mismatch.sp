* Pair mismatch of the error amplifier devices, one operating point

* Each pair is two diode-connected devices at the same drain current. The pair's offset is
* the difference of the gate voltages, so each instance must take its own mismatch draw.

* PAIRS
.subckt npair vdd w=2 l=2 id=1e-6
Ia vdd ga dc {id}
Ib vdd gb dc {id}
Xa ga ga 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xb gb gb 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends npair

.subckt ppair vdd w=2 l=2 id=1e-6
Ia ga 0 dc {id}
Ib gb 0 dc {id}
Xa ga ga vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xb gb gb vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ppair

.subckt npairs vdd w=2 l=2 id=1e-6
X0 vdd npair w={w} l={l} id={id}
X1 vdd npair w={w} l={l} id={id}
X2 vdd npair w={w} l={l} id={id}
X3 vdd npair w={w} l={l} id={id}
X4 vdd npair w={w} l={l} id={id}
X5 vdd npair w={w} l={l} id={id}
X6 vdd npair w={w} l={l} id={id}
X7 vdd npair w={w} l={l} id={id}
X8 vdd npair w={w} l={l} id={id}
X9 vdd npair w={w} l={l} id={id}
.ends npairs

.subckt ppairs vdd w=2 l=2 id=1e-6
X0 vdd ppair w={w} l={l} id={id}
X1 vdd ppair w={w} l={l} id={id}
X2 vdd ppair w={w} l={l} id={id}
X3 vdd ppair w={w} l={l} id={id}
X4 vdd ppair w={w} l={l} id={id}
X5 vdd ppair w={w} l={l} id={id}
X6 vdd ppair w={w} l={l} id={id}
X7 vdd ppair w={w} l={l} id={id}
X8 vdd ppair w={w} l={l} id={id}
X9 vdd ppair w={w} l={l} id={id}
.ends ppairs

* RESISTOR PAIRS
* Two res_high_po strips, each fed with the same current, so the voltage difference over
* the mean is the pair's relative mismatch.
.subckt rpair vdd w=1.41 l=9.4 ir=1e-5
Ia vdd ra dc {ir}
Ib vdd rb dc {ir}
Xa ra 0 0 sky130_fd_pr__res_high_po w={w} l={l}
Xb rb 0 0 sky130_fd_pr__res_high_po w={w} l={l}
.ends rpair

.subckt rpairs vdd w=1.41 l=9.4 ir=1e-5
X0 vdd rpair w={w} l={l} ir={ir}
X1 vdd rpair w={w} l={l} ir={ir}
X2 vdd rpair w={w} l={l} ir={ir}
X3 vdd rpair w={w} l={l} ir={ir}
X4 vdd rpair w={w} l={l} ir={ir}
X5 vdd rpair w={w} l={l} ir={ir}
X6 vdd rpair w={w} l={l} ir={ir}
X7 vdd rpair w={w} l={l} ir={ir}
X8 vdd rpair w={w} l={l} ir={ir}
X9 vdd rpair w={w} l={l} ir={ir}
.ends rpairs

Vdd vdd 0 {vdd}

* NFET, 4 UM2 AND 16 UM2, WEAK AND STRONG INVERSION
Xn_small_low_0 vdd npairs w=2 l=2 id=1e-7
Xn_small_low_1 vdd npairs w=2 l=2 id=1e-7
Xn_small_low_2 vdd npairs w=2 l=2 id=1e-7
Xn_small_low_3 vdd npairs w=2 l=2 id=1e-7
Xn_small_low_4 vdd npairs w=2 l=2 id=1e-7
Xn_small_high_0 vdd npairs w=2 l=2 id=2e-5
Xn_small_high_1 vdd npairs w=2 l=2 id=2e-5
Xn_small_high_2 vdd npairs w=2 l=2 id=2e-5
Xn_small_high_3 vdd npairs w=2 l=2 id=2e-5
Xn_small_high_4 vdd npairs w=2 l=2 id=2e-5
Xn_large_low_0 vdd npairs w=4 l=4 id=1e-7
Xn_large_low_1 vdd npairs w=4 l=4 id=1e-7
Xn_large_low_2 vdd npairs w=4 l=4 id=1e-7
Xn_large_low_3 vdd npairs w=4 l=4 id=1e-7
Xn_large_low_4 vdd npairs w=4 l=4 id=1e-7
Xn_large_high_0 vdd npairs w=4 l=4 id=2e-5
Xn_large_high_1 vdd npairs w=4 l=4 id=2e-5
Xn_large_high_2 vdd npairs w=4 l=4 id=2e-5
Xn_large_high_3 vdd npairs w=4 l=4 id=2e-5
Xn_large_high_4 vdd npairs w=4 l=4 id=2e-5

* PFET, 4 UM2 AND 16 UM2, WEAK AND STRONG INVERSION
Xp_small_low_0 vdd ppairs w=2 l=2 id=5e-8
Xp_small_low_1 vdd ppairs w=2 l=2 id=5e-8
Xp_small_low_2 vdd ppairs w=2 l=2 id=5e-8
Xp_small_low_3 vdd ppairs w=2 l=2 id=5e-8
Xp_small_low_4 vdd ppairs w=2 l=2 id=5e-8
Xp_small_high_0 vdd ppairs w=2 l=2 id=1e-5
Xp_small_high_1 vdd ppairs w=2 l=2 id=1e-5
Xp_small_high_2 vdd ppairs w=2 l=2 id=1e-5
Xp_small_high_3 vdd ppairs w=2 l=2 id=1e-5
Xp_small_high_4 vdd ppairs w=2 l=2 id=1e-5
Xp_large_low_0 vdd ppairs w=4 l=4 id=5e-8
Xp_large_low_1 vdd ppairs w=4 l=4 id=5e-8
Xp_large_low_2 vdd ppairs w=4 l=4 id=5e-8
Xp_large_low_3 vdd ppairs w=4 l=4 id=5e-8
Xp_large_low_4 vdd ppairs w=4 l=4 id=5e-8
Xp_large_high_0 vdd ppairs w=4 l=4 id=1e-5
Xp_large_high_1 vdd ppairs w=4 l=4 id=1e-5
Xp_large_high_2 vdd ppairs w=4 l=4 id=1e-5
Xp_large_high_3 vdd ppairs w=4 l=4 id=1e-5
Xp_large_high_4 vdd ppairs w=4 l=4 id=1e-5

* RES_HIGH_PO, ONE DEGENERATION STRIP AND FOUR TIMES ITS AREA
Xr_strip_0 vdd rpairs w=1.41 l=9.4 ir=1e-5
Xr_strip_1 vdd rpairs w=1.41 l=9.4 ir=1e-5
Xr_strip_2 vdd rpairs w=1.41 l=9.4 ir=1e-5
Xr_strip_3 vdd rpairs w=1.41 l=9.4 ir=1e-5
Xr_strip_4 vdd rpairs w=1.41 l=9.4 ir=1e-5
Xr_long_0 vdd rpairs w=1.41 l=37.6 ir=2.5e-6
Xr_long_1 vdd rpairs w=1.41 l=37.6 ir=2.5e-6
Xr_long_2 vdd rpairs w=1.41 l=37.6 ir=2.5e-6
Xr_long_3 vdd rpairs w=1.41 l=37.6 ir=2.5e-6
Xr_long_4 vdd rpairs w=1.41 l=37.6 ir=2.5e-6
