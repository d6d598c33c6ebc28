.control
save v(g) i(vsense)
op
ac dec 20 1k 100meg

* Z = Rz + 1/(j w Cc), so its real part is Rz and its imaginary part -1/(w Cc) at any
* frequency. Cc is read at 10 kHz, where the extracted wiring is negligible against it, and
* Rz at 10 MHz, where Cc is nearly a short.
let impedance = v(g) / i(vsense)
let resistance = real(impedance)
let reactance = imag(impedance)
meas ac resistance_10meg find resistance at=10meg
meas ac reactance_10k find reactance at=10k
let rz_kohm = resistance_10meg / 1e3
let cc_pf = -1e12 / (2 * pi * 10e3 * reactance_10k)
print cc_pf rz_kohm
.endc
