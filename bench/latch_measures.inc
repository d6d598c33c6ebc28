.control
save v(vin) v(lclk) v(inp) v(inn) v(cmp)
run

* CLOCK
* A decision per rising edge of LCLK. CMP is read just before the next one, while the SR
* latch holds it, and the input difference at the edge itself.
let clock_ratio = v(lclk) / v(vin)
let cmp_ratio = v(cmp) / v(vin)
let difference = v(inp) - v(inn)
let clock_first = -1
let clock_second = -1
meas tran clock_first when clock_ratio=0.5 rise=1
meas tran clock_second when clock_ratio=0.5 rise=2
if clock_second <= clock_first
  echo "latch: LCLK has fewer than two rising edges"
  quit 1
end
let period = clock_second - clock_first
let decisions = floor((time[length(time) - 1] - clock_first) / period)
if decisions < 3
  echo "latch: fewer than three decisions"
  quit 1
end

* FIRST CHANGE OF CMP
* The ramp starts with INP below INN, so the first decision must be low and the last high.
let cycle = 0
let trip_cycle = -1
while cycle < decisions
  let read_time = clock_first + (cycle + 0.95) * period
  let cmp_level = -10
  meas tran cmp_level find cmp_ratio at=$&read_time
  if cmp_level < -5
    echo "latch: no CMP at a decision"
    quit 1
  end
  if cycle = 0
    if cmp_level > 0.5
      echo "latch: first decision high, ramp or comparator reversed"
      quit 1
    end
  end
  if cmp_level > 0.5
    let trip_cycle = cycle
    break
  end
  let cycle = cycle + 1
end
if trip_cycle < 0
  echo "latch: CMP never changed state on the ramp"
  quit 1
end
let last_time = clock_first + (decisions - 0.05) * period
let cmp_last = -10
meas tran cmp_last find cmp_ratio at=$&last_time
if cmp_last < 0.5
  echo "latch: last decision low"
  quit 1
end

* OFFSET AND RESOLUTION
let fire_time = clock_first + trip_cycle * period
let before_time = fire_time - period
meas tran trip_difference find difference at=$&fire_time
meas tran before_difference find difference at=$&before_time
let latch_step_mv = (trip_difference - before_difference) * 1000
if latch_step_mv <= 0
  echo "latch: input difference not rising between decisions"
  quit 1
end
let latch_trip_mv = trip_difference * 1000
let latch_offset_mv = abs(latch_trip_mv)
print latch_trip_mv latch_offset_mv latch_step_mv
.endc
