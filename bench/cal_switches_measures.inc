.control
save v(vin) v(level) v(o1) v(g) i(vsense) i(vpass)
dc vlevel -1.3 -0.3 5m

* REGULATION RANGE
* G takes the levels at which the pass device carries 50 uA to 2 mA into 1.2 V. Both ends
* must fall inside the sweep, or the range would be cut short.
let pass_i = i(vpass)
let last = length(pass_i) - 1
if pass_i[0] le 2e-3
  echo "cal_switches: the pass device never reaches 2 mA in the sweep"
  quit 1
end
if pass_i[last] ge 5e-5
  echo "cal_switches: the pass device never falls below 50 uA in the sweep"
  quit 1
end
let inside = (pass_i ge 5e-5) * (pass_i le 2e-3)
let vsg_v = v(vin) - v(g)
let vsg_2ma_v = vecmax(vsg_v * inside)
let vsg_50ua_v = -vecmax(-vsg_v * inside - 10 * (1 - inside))

* RESISTANCE AT EACH LEVEL
* The test current must flow from G into O1. A missing or reversed current means that the
* gate is open or a probe is wrong, so the run stops without a figure.
let switch_v = v(g) - v(o1)
let switch_i = i(vsense)
if vecmin(switch_i) lt 1e-9
  echo "cal_switches: no test current from G into O1"
  quit 1
end
let switch_kohm = switch_v / switch_i / 1e3
if vecmin(switch_kohm) le 0
  echo "cal_switches: O1-G voltage against the test current"
  quit 1
end

* WORST IN THE RANGE
let og_switch_kohm = vecmax(switch_kohm * inside)
print vsg_2ma_v vsg_50ua_v og_switch_kohm
.endc
