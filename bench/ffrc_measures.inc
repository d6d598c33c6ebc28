.control
op
let ffrc_current_ua = i(vsupply) * 1e6
let ffrc_o1_ua = i(vo1) * 1e6
print ffrc_current_ua ffrc_o1_ua

ac dec 50 1k 100meg
let injection = i(vo1)
let injection_in_phase = real(injection)
let injection_quadrature = imag(injection)
let phase_deg = 180 / pi * cph(injection)

* MILLER BRANCH
* Its impedance at 100 kHz is Rz + 1/(s Cc).
let branch = 1 / i(vmiller)
let branch_real = real(branch)
let branch_imag = imag(branch)
meas ac rz_100k find branch_real at=100k
meas ac x_100k find branch_imag at=100k
let rz_abs = abs(rz_100k)
let cc_abs = 1 / (2 * pi * 100e3 * abs(x_100k))

* MATCH
* At 10 kHz the injection is s K Cx, to be set against s Cc, and well above the corner it is
* gm_f Cx/(Cx + C_gv), to be set against 1/Rz. Each is taken in its own phase, so an injection
* of the wrong sign reads negative. Mf's output conductance adds a real part at low frequency,
* so the corner is where the phase falls back through 45 deg.
meas ac y_10k find injection_quadrature at=10k
meas ac y_4m find injection_in_phase at=4meg
if abs(y_4m) < 1e-9
  echo "ffrc: no injection into O1"
  quit 1
end
let ffrc_lf_match = y_10k / (2 * pi * 10e3 * cc_abs)
let ffrc_hf_match = y_4m * rz_abs
print ffrc_lf_match ffrc_hf_match

* GATE DIVISION
* Well above the corner Cx and Mf's gate capacitance C_gv divide the ripple at DG, and Mf
* sees the share Cx/(Cx + C_gv) of it.
let dg_in_phase = real(v(xdut.dg))
meas ac dg_4m find dg_in_phase at=4meg
let ffrc_cx_share = 1 - dg_4m
print ffrc_cx_share

* CORNER
meas ac corner_hz when phase_deg=45 fall=1
let ffrc_corner_khz = corner_hz / 1e3
let branch_corner_khz = 1 / (2 * pi * rz_abs * cc_abs) / 1e3
print ffrc_corner_khz branch_corner_khz
.endc
