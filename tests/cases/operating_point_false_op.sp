Operating-point check on a fixed VOUT of -27.5 V
Vout vout 0 -27.5
Rload vout 0 1.2k

.include ../../bench/operating_point.inc
.control
let figure = 1
print figure
.endc
.end
