Railsc load step bench

* In light-load mode the comparator decides on one clock edge in four, so a
* step that lands just after a slow decision waits longest for the next one.
* The deck runs to tready, waits there for the mode to engage if a request
* has just left it, waits for the divided enable to rise (on a falling clock
* edge) and puts the step on the falling edge after that decision, once the
* decision has settled. tstop only bounds the record, which ends 1.5 us after
* the step.
.param tready=2.9u
.param tengage=1u
.param tstop={tready + tengage + 1.7u}
.csparam tready={tready}
.csparam tlatest={tready + tengage}
.csparam vhalf={vdd/2}

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc

* DC load stepping from 20 to 400 uA with a 2 ns edge, its time set below
Vsense vout load 0
Vstep step 0 pwl(0 20u 1 20u 1.000000002 400u)
Bload load 0 I = v(step) * tanh(v(load)/50m)

.save v(vout) v(vin) v(xdut.xcore.p1) i(Vsense) v(xdut.xcore.decide) v(xdut.xcore.light) v(xdut.xcore.req)
* 500 ps moved the undershoot by 1.5 mV against 50 ps, 200 ps by 0.5 mV
.tran 200p {tstop}

.control
stop when time > $&tready
run
delete all
* A request in the last eight decisions leaves the mode off for a while
if v(xdut.xcore.light)[length(time) - 1] < $&vhalf
  stop when v(xdut.xcore.light) > $&vhalf
  stop when time > $&tlatest
  resume
  delete all
end
if v(xdut.xcore.light)[length(time) - 1] < $&vhalf
  echo "light-load mode not engaged within 1 us of the step's earliest time"
  quit 1
end

* wait for the divided enable to rise, then step 10 ns after its decision
if v(xdut.xcore.decide)[length(time) - 1] > $&vhalf
  stop when v(xdut.xcore.decide) < $&vhalf
  resume
  delete all
end
stop when v(xdut.xcore.decide) > $&vhalf
resume
delete all
let enabled = time[length(time) - 1]
let decision = clock_period * ceil(enabled / clock_period)
let tstep = decision + 10n
let tramp = tstep + 2n
alter @vstep[pwl] = [ 0 20u $&tstep 20u $&tramp 400u ]
let tend = tstep + 1.5u
stop when time > $&tend
resume

* report the decision interval in force and the step's place in it
* The interval runs from the enable of the decision before the step to the
* next one, since the mode may have engaged just before that decision.
let after = enabled + 5n
meas tran following when v(xdut.xcore.decide)=$&vhalf rise=1 td=$&after > /dev/null
meas tran answered when v(xdut.xcore.req)=$&vhalf rise=1 td=$&tstep > /dev/null
let interval_ns = (following - enabled) * 1e9
let step_after_decision_ns = (tstep - decision) * 1e9
let first_request_ns = (answered - tstep) * 1e9
echo "interval_ns = $&interval_ns"
echo "step_after_decision_ns = $&step_after_decision_ns"
echo "first_request_ns = $&first_request_ns"

let p1 = v(xdut.xcore.p1)
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iload
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
