Operating-point check with VOUT missing
Vout out 0 1.2
Rload out 0 1.2k

.include ../../bench/operating_point.inc
.control
let figure = 1
print figure
.endc
.end
