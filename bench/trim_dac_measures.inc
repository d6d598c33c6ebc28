.control
* CODE SWEEP
* One operating point a code. The sunk currents are kept in the constants plot, which
* every later plot can see; each entry starts at 1 A so that a lost code shows.
setplot const
let codes = 64
let level = @vin[dc]
let o1_sunk = vector(codes) * 0 + 1
let d1_sunk = vector(codes) * 0 + 1
let code = 0
while code < codes
  alter vtrim5 dc = (floor(code / 32) % 2) * level
  alter vtrim4 dc = (floor(code / 16) % 2) * level
  alter vtrim3 dc = (floor(code / 8) % 2) * level
  alter vtrim2 dc = (floor(code / 4) % 2) * level
  alter vtrim1 dc = (floor(code / 2) % 2) * level
  alter vtrim0 dc = (code % 2) * level
  op
  let o1_sunk[code] = -i(vo1)
  let d1_sunk[code] = -i(vd1)
  let code = code + 1
end

* STEPS
* Each pin must carry part of the swing, the O1 current rising and the D1 current falling,
* so an open pin or a lost code gives no figure.
let last = codes - 1
let rise = o1_sunk[last] - o1_sunk[0]
let fall = d1_sunk[0] - d1_sunk[last]
let swing = rise + fall
if vecmax(abs(o1_sunk)) < 0.1 & vecmax(abs(d1_sunk)) < 0.1 & rise > 0.25 * swing & fall > 0.25 * swing
  let differential = o1_sunk - d1_sunk
  let steps = differential[1,last] - differential[0,last - 1]
  let mean_step = mean(steps)
  let lsb_na = mean_step * 1e9
  let dnl_lsb = vecmax(abs(steps / mean_step - 1))
  print lsb_na dnl_lsb
else
  echo trim DAC measures failed: a code or a pin current is missing
end
.endc
