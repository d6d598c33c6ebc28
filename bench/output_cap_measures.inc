.control
save v(vout) i(vsense)
op
ac dec 20 1k 100meg

* The array is a capacitor, so -1/(w X) at 10 kHz is its capacitance. A series resistance
* would be out of reach there, and the extraction holds none.
let impedance = v(vout) / i(vsense)
let reactance = imag(impedance)
meas ac reactance_10k find reactance at=10k
let cout_pf = -1e12 / (2 * pi * 10e3 * reactance_10k)
print cout_pf
.endc
