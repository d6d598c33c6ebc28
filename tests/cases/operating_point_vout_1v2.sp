Operating-point check on a fixed VOUT of 1.2 V
Vout vout 0 1.2
Rload vout 0 1.2k

.include ../../bench/operating_point.inc
.control
let figure = 1
print figure
.endc
.end
