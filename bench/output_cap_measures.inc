.control
save v(vout) i(vsense)
op
ac dec 20 1k 100meg

* The array is a capacitor with a small series resistance, so -1/(w X) at 10 kHz is its
* capacitance, and the real part at 10 MHz its series resistance.
let impedance = v(vout) / i(vsense)
let resistance = real(impedance)
let reactance = imag(impedance)
meas ac reactance_10k find reactance at=10k
meas ac resistance_10meg find resistance at=10meg
let cout_pf = -1e12 / (2 * pi * 10e3 * reactance_10k)
let esr_ohm = resistance_10meg
print cout_pf esr_ohm
.endc
