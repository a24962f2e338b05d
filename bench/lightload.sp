* Railsc light-load mode testbench

* Feed the block through its own current sense
Vsupply vin 0 {vdd}
Vsense vin vin_light 0
Vcomparator vin_comparator 0 {vdd}

* Run the pad clock, rising edges at 5 + 20k ns
Vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rclock clock_source clk 100

* Enable at 78 ns and raise pgood at 116 ns
* Drop pgood alone at 1160 ns, raise it again at 1196 ns, then drop both at 1380 ns.
Vrun run_source 0 pwl(0 0 78n 0 78.15n {vdd} 1380n {vdd} 1380.15n 0)
Rrun run_source run 1k
Vpgood pgood_source 0 pwl(0 0 116n 0 116.15n {vdd} 1160n {vdd} 1160.15n 0
+ 1196n 0 1196.15n {vdd} 1380n {vdd} 1380.15n 0)
Rpgood pgood_source pgood 1k

* Pulse req as the comparator does, from 4 ns after rising edges 7, 11, ... 23 and 48
* to 1 ns after the next falling edge. Edges 7 to 23 run at full rate, and light mode
* engages after edge 23.
Vreq req_source 0 pwl(0 0
+ 149n 0 149.2n {vdd} 156n {vdd} 156.2n 0
+ 229n 0 229.2n {vdd} 236n {vdd} 236.2n 0
+ 309n 0 309.2n {vdd} 316n {vdd} 316.2n 0
+ 389n 0 389.2n {vdd} 396n {vdd} 396.2n 0
+ 469n 0 469.2n {vdd} 476n {vdd} 476.2n 0
+ 969n 0 969.2n {vdd} 976n {vdd} 976.2n 0)
Rreq req_source req 100

* Add estimated wire loads on req and decide
Creq req 0 10f
Cdecide decide 0 3f

* Sense the current into decide's load
Xlight clk run pgood req decide_block light vin_light 0 railsc_lightload
Vdecide decide_block decide 0

* Load decide with the comparator, held above its threshold
* Feed its inputs through 1 kohm, because a source right on the input gates stops the
* 20 ps run with a time step too small at some clock edges.
Vabove above_source 0 0.56
Rabove above_source inp 1k
Vreference reference_source 0 0.5
Rreference reference_source inn 1k
Xcomparator clk run decide 0 inp inn comparator_req above vin_comparator vin_comparator vin_comparator 0 railsc_comparator
Ccomparator_req comparator_req 0 10f
Cabove above 0 3f

.control
save v(vin) v(clk) v(req) v(run) v(pgood) v(decide) v(light) i(vsense) i(vdecide)

* Simulate at 50 ps
* energy_fj reads within 2% of a 20 ps run, but clock feedthrough makes shutdown_na read
* up to twice as high.
tran 50p 1420n

* Take the switching threshold from the supply
meas tran supply find v(vin) at=1n > /dev/null
let half = supply / 2

* Sample each clock-high phase at its rising edge and just before its falling edge
* A decision edge is a rising clk edge with decide high.
let edges = 71
let decided = vector(edges)
let held = vector(edges)
let running = vector(edges)
let good = vector(edges)
let sample_errors = 0
let index = 0
while index < edges
  let rising = 5.1n + 20n * index
  let falling = rising + 9.7n
  let at_rise = -9
  let at_fall = -9
  let run_now = -9
  let pgood_now = -9
  meas tran at_rise find v(decide) at=rising > /dev/null
  meas tran at_fall find v(decide) at=falling > /dev/null
  meas tran run_now find v(run) at=rising > /dev/null
  meas tran pgood_now find v(pgood) at=rising > /dev/null
  if at_rise < -1 or at_fall < -1 or run_now < -1 or pgood_now < -1
    let sample_errors = sample_errors + 1
  end
  let decided[index] = at_rise
  let held[index] = at_fall
  let running[index] = run_now
  let good[index] = pgood_now
  let index = index + 1
end

* Count skipped edges during wake, decisions with run low and clipped phases
let wake_skips = 0
let off_decisions = 0
let clipped_phases = 0
let index = 0
while index < edges
  let decision = decided[index] > half
  let kept = held[index] > half
  let enabled = running[index] > half
  let regulating = good[index] > half
  if enabled and not regulating and not decision
    let wake_skips = wake_skips + 1
  end
  if not enabled and decision
    let off_decisions = off_decisions + 1
  end
  if decision + kept = 1
    let clipped_phases = clipped_phases + 1
  end
  let index = index + 1
end

* Count the decisions after the last full-rate req on edge 23 up to the first skip
* The last of them falls on the slot after light rises, so it is not counted. If no edge
* is skipped before the req on edge 48, the whole run of decisions is given instead, as a
* lower bound, so that a mode that never engages still reads as a figure.
let skip_edge = -1
let decisions = 0
let index = 24
while index < 48
  if skip_edge < 0
    if decided[index] > half
      let decisions = decisions + 1
    else
      let skip_edge = index
    end
  end
  let index = index + 1
end
let engage_decisions = decisions
if skip_edge > 0
  let engage_decisions = decisions - 1
end

* Find the shortest and longest decision interval in light mode, edges 33 to 48
* With no skipped edge the longest interval reads 20 ns, the full rate.
let last_decision = -1
let interval_min = 1e9
let interval_max = 0
let index = 33
while index <= 48
  if decided[index] > half
    if last_decision >= 0
      let interval = 20 * (index - last_decision)
      let interval_min = min(interval_min, interval)
      let interval_max = max(interval_max, interval)
    end
    let last_decision = index
  end
  let index = index + 1
end

* Find the next decision after the req on edge 48
let next_edge = -1
let index = 49
while index < 56
  if next_edge < 0 and decided[index] > half
    let next_edge = index
  end
  let index = index + 1
end
let next_decision_ns = 20 * (next_edge - 48)

* Time light falling after req, after pgood alone and after run and pgood together
let light_before_req = -1
let light_before_pgood = -1
let light_before_en = -1
meas tran light_before_req find v(light) at=968n > /dev/null
meas tran light_before_pgood find v(light) at=1159n > /dev/null
meas tran light_before_en find v(light) at=1379n > /dev/null
let req_rise = -1
let req_light_fall = -1
let pgood_fall = -1
let pgood_light_fall = -1
let en_fall = -1
let en_light_fall = -1
meas tran req_rise when v(req)=half rise=1 td=960n > /dev/null
meas tran pgood_fall when v(pgood)=half fall=1 td=1150n > /dev/null
meas tran en_fall when v(pgood)=half fall=1 td=1370n > /dev/null

* Look for light falling only where it was high, since a failed measure voids the run
if light_before_req > half
  meas tran req_light_fall when v(light)=half fall=1 td=960n > /dev/null
end
if light_before_pgood > half
  meas tran pgood_light_fall when v(light)=half fall=1 td=1150n > /dev/null
end
if light_before_en > half
  meas tran en_light_fall when v(light)=half fall=1 td=1370n > /dev/null
end
let leave_req_ns = 1e9 * (req_light_fall - req_rise)
let leave_pgood_ns = 1e9 * (pgood_light_fall - pgood_fall)
let leave_en_ns = 1e9 * (en_light_fall - en_fall)

* Take the energy a clock cycle over four 80 ns periods in each mode
* The light window starts 10 ns after light rises on the falling edge of edge 31.
let light_low = -9
let light_high = -1
meas tran light_low max v(light) from=160n to=480n > /dev/null
meas tran light_high min v(light) from=645n to=965n > /dev/null
let full_charge = -1
let light_charge = -1
meas tran full_charge integ i(vsense) from=160n to=480n > /dev/null
meas tran light_charge integ i(vsense) from=645n to=965n > /dev/null
let energy_full_fj = supply * full_charge / 16 / 1f
let energy_fj = supply * light_charge / 16 / 1f

* Take the share that charges decide's load, on the four decisions of the same window
* Each window runs from the clock-high phase before decide rises to the settled high.
let rise_charge = 0
let rise_errors = 0
let index = 36
while index <= 48
  let start = 5.1n + 20n * index - 11n
  let stop = 5.1n + 20n * index - 1n
  let before = -9
  let after = -9
  let charge = -9
  meas tran before find v(decide) at=start > /dev/null
  meas tran after find v(decide) at=stop > /dev/null
  meas tran charge integ i(vdecide) from=start to=stop > /dev/null
  if before > half or after < half or charge < 0
    let rise_errors = rise_errors + 1
  end
  let rise_charge = rise_charge + charge
  let index = index + 4
end
let energy_decide_fj = supply * rise_charge / 16 / 1f

* Average the shutdown current over two clock periods with run and pgood low
let shutdown_avg = 1
meas tran shutdown_avg avg i(vsense) from=20n to=60n > /dev/null
let shutdown_na = 1e9 * shutdown_avg

* Print only the figures whose measures succeeded
if sample_errors = 0
  echo "wake_skips = $&wake_skips"
  echo "off_decisions = $&off_decisions"
  echo "clipped_phases = $&clipped_phases"
  echo "engage_decisions = $&engage_decisions"
  if interval_max > 0
    echo "interval_ns = $&interval_max"
    echo "interval_min_ns = $&interval_min"
  end
  if next_edge > 0 and decided[48] > half
    echo "next_decision_ns = $&next_decision_ns"
  end
end
if light_before_req > half and req_rise > 0 and req_light_fall > req_rise
  echo "leave_req_ns = $&leave_req_ns"
end
if light_before_pgood > half and pgood_fall > 0 and pgood_light_fall > pgood_fall
  echo "leave_pgood_ns = $&leave_pgood_ns"
end
if light_before_en > half and en_fall > 0 and en_light_fall > en_fall
  echo "leave_en_ns = $&leave_en_ns"
end
if light_high > half and light_charge > 0
  echo "energy_fj = $&energy_fj"
end
if light_high > half and rise_errors = 0
  echo "energy_decide_fj = $&energy_decide_fj"
end
if light_low > -1 and light_low < half and full_charge > 0
  echo "energy_full_fj = $&energy_full_fj"
end
if shutdown_avg < 1
  echo "shutdown_na = $&shutdown_na"
end

* Report the CPU time
shell $ROOT/scripts/cpu_seconds $$
.endc

.end
