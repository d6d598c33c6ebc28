.include operating_point.inc
.control
noise v(vout) vin dec 20 10 100k

* DENSITY
* Twenty points a decade from 10 Hz put 1, 10 and 100 kHz at points 40, 60 and 80.
setplot noise1
let noise_1k_nv = onoise_spectrum[40] * 1e9
let noise_10k_nv = onoise_spectrum[60] * 1e9
let noise_100k_nv = onoise_spectrum[80] * 1e9
let noise_freq_check = abs(real(frequency[40]) - 1e3) + abs(real(frequency[60]) - 1e4) + abs(real(frequency[80]) - 1e5)
if noise_freq_check > 1
  echo "noise: the sweep points moved off 1, 10 and 100 kHz"
  quit 1
end
print noise_1k_nv noise_10k_nv noise_100k_nv

* INTEGRATED, 10 HZ TO 100 KHZ
setplot noise2
let noise_rms_uv = onoise_total * 1e6
print noise_rms_uv
.endc
