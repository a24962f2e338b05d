* Railsc comparator testbench
.csparam vhalf = {vdd/2}

* device under test
Xdut clk run run check inp inn req above vin vin_clock vin_tail 0 railsc_comparator

* check decisions as the sequencer gives them: one clock period in four, moved
* just after the falling clk edge, through a kit buffer and its wire
Vtrain train 0 pulse(0 {vdd} 15.4n 100p 100p 19.9n 80n)
Vcheckon checkon 0 0
Bcheck check_q 0 v = v(train) * v(checkon)
Xbuf_check check_q 0 0 vin vin check sky130_fd_sc_hd__buf_2
Ccheck check 0 10f

* supply, clock and enable
Vvin vin 0 {vdd}
Vclock vin_clock 0 {vdd}
Vtail vin_tail 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vrun run_src 0 pwl(0 0 22n 0 22.15n {vdd})
Rrun run_src run 100

* output rail stand-in on inp: a falling ramp plus a step source that the control block sets
Vbase inp_src 0 0.5
Vstep inp_step inp_src 0
Vramp inp_ramp inp_step pwl(0 32m 300n 32m 6u -110.5m)
Rinp inp_ramp inp 10
Cinp inp 0 100p

* soft-started reference on inn
Vref ref_src 0 0.5
Rref ref_src inn 100k
Cref inn 0 3p

* clock generator and buffer inputs
Creq req 0 10f
Cabove above 0 3f

.control
save v(clk) v(req) v(above) v(inp) v(inn) i(Vvin) i(Vclock) i(Vtail)

* ramp inp down by 0.5 mV per clock period until the first decision below the threshold
stop when time > 300n when v(above) < $&vhalf
tran 50p 6u
delete all
let tflip = 0
meas tran tflip when v(above)=$&vhalf fall=1 td=300n > /dev/null
if tflip < 300n
  echo "threshold search found no flip"
  quit 1
end

* take the trip point halfway between the last decision above and the first below
let tedge = 5n + 20n * floor((tflip - 5n) / 20n)
let tbefore = tedge - 20n
let dlast = 1
let dfirst = 1
let slast = 1
let sfirst = 1
let difference = v(inp) - v(inn)
let fromsource = v(inp) - 0.5
meas tran dlast find difference at=tbefore > /dev/null
meas tran dfirst find difference at=tedge > /dev/null
meas tran slast find fromsource at=tbefore > /dev/null
meas tran sfirst find fromsource at=tedge > /dev/null
if dlast > 0.5 or dfirst > 0.5 or slast > 0.5 or sfirst > 0.5
  echo "trip point not read"
  quit 1
end
let threshold = (dlast + dfirst) / 2
let trip = (slast + sfirst) / 2

* step inp around the trip point, one value per clock edge, set in each low phase
compose alternating values 20m (-20m) 20m (-1m) 1m (-5m) 5m (-5m) 5m (-5m) 5m (-5m) 5m (-5m) 5m
compose runs values 15m 15m 15m 15m 15m 15m 15m 15m 40m 40m 40m 40m 40m 40m (-20m) (-20m) (-20m) (-20m) (-20m) (-20m)
let first = length(alternating)
let count = first + length(runs)
let offsets = vector(count)
let index = 0
while index < count
  if index < first
    let offsets[index] = alternating[index]
  else
    let offsets[index] = runs[index - first]
  end
  let index = index + 1
end
let index = 0
while index < count
  let edge = tedge + 20n * (index + 1)
  let settime = edge - 5n
  let setvalue = trip + offsets[index] - (32m - 25e3 * (edge - 300n))
  stop when time > $&settime
  resume
  delete all
  alter vstep dc = $&setvalue
  let index = index + 1
end
let tend = tedge + 20n * (count + 1) - 1n
stop when time > $&tend
resume
delete all

* read the decisions at 20 mV, at 1 mV each way and the energy of ten alternating decisions
let t20 = 0
let tbelow = 0
let tabove = 0
let charge = 0
let edge20 = tedge + 40n - 2n
let edgebelow = tedge + 80n - 2n
let edgeabove = tedge + 100n - 2n
let window = tedge + 120n - 2n
let windowend = window + 200n
meas tran t20 trig v(clk) val=$&vhalf rise=1 td=$&edge20 targ v(req) val=$&vhalf rise=1 td=$&edge20 > /dev/null
meas tran tbelow trig v(clk) val=$&vhalf rise=1 td=$&edgebelow targ v(req) val=$&vhalf rise=1 td=$&edgebelow > /dev/null
meas tran tabove trig v(clk) val=$&vhalf rise=1 td=$&edgeabove targ v(above) val=$&vhalf rise=1 td=$&edgeabove > /dev/null
let supply = i(Vvin) + i(Vclock) + i(Vtail)
meas tran charge integ supply from=$&window to=$&windowend > /dev/null
if charge >= 0
  echo "no supply charge read"
  quit 1
end

* read the energy of the last five decisions of each run
let abovestart = tedge + 20n * (first + 4) - 2n
let abovewidestart = tedge + 20n * (first + 10) - 2n
let belowstart = tedge + 20n * (first + 16) - 2n
let aboveend = abovestart + 100n
let abovewideend = abovewidestart + 100n
let belowend = belowstart + 100n
let chargeabove = 1
let chargewide = 1
let chargebelow = 1
meas tran chargeabove integ supply from=$&abovestart to=$&aboveend > /dev/null
meas tran chargewide integ supply from=$&abovewidestart to=$&abovewideend > /dev/null
meas tran chargebelow integ supply from=$&belowstart to=$&belowend > /dev/null

* split the charge of the decisions 15 mV above among the supply pins
* vin_clock feeds the clock gate pull-ups and the eval and latch reset inverters, vin_tail
* the recharge of ctail and ctailcheck, which replaces the charge that the pair drew into
* common and the integration and latch nodes, and vin the output, request, force and hold
* gates, the check controls and every well.
let chargeclock = 1
let chargetail = 1
let chargelogic = 1
meas tran chargeclock integ i(Vclock) from=$&abovestart to=$&aboveend > /dev/null
meas tran chargetail integ i(Vtail) from=$&abovestart to=$&aboveend > /dev/null
meas tran chargelogic integ i(Vvin) from=$&abovestart to=$&aboveend > /dev/null

* start the check decisions while the check train is low
let checkstart = 80n * (floor((tend - 5n) / 80n) + 1) + 5n
stop when time > $&checkstart
resume
delete all
alter vcheckon dc = 1

* step inp down by 2 mV per check decision from 2 mV above the regulation trip point
let checkedge = checkstart + 20n
let coarse = 0
let coarselast = 30
let checkfound = 0
let checkbelow = 0
let checkabove = 0
let sourcebelow = 0
let sourceabove = 0
let lastedge = 0
while coarse < coarselast
  let edge = checkedge + 80n * coarse
  let settime = edge - 5n
  let readtime = edge + 10n
  let level = trip + 2m - 2m * coarse
  let setvalue = level - (32m - 25e3 * (edge - 300n))
  let lastedge = edge
  stop when time > $&settime
  resume
  delete all
  alter vstep dc = $&setvalue
  stop when time > $&readtime
  resume
  delete all
  if v(above)[length(time) - 1] < $&vhalf
    let checkbelow = edge
    let sourcebelow = level
    let coarselast = coarse
  else
    let checkabove = edge
    let sourceabove = level
    let coarse = coarse + 1
  end
end

* step back up and repeat the last 2 mV in 0.5 mV steps
if checkbelow > 0 and checkabove > 0
  let fine = 1
  let finebelow = 0
  while fine < 4
    let edge = checkedge + 80n * (coarselast + fine)
    let settime = edge - 5n
    let readtime = edge + 10n
    let level = trip + 2m - 2m * (coarselast - 1) - 0.5m * fine
    let setvalue = level - (32m - 25e3 * (edge - 300n))
    let lastedge = edge
    stop when time > $&settime
    resume
    delete all
    alter vstep dc = $&setvalue
    stop when time > $&readtime
    resume
    delete all
    if v(above)[length(time) - 1] < $&vhalf
      let finebelow = edge
      let sourcebelow = level
      let fine = 4
    else
      let checkabove = edge
      let sourceabove = level
      let fine = fine + 1
    end
  end
  if finebelow > 0
    let checkbelow = finebelow
  end
  let checkfound = 1
end

* time one more check decision at 20 mV above the check trip point, after
* regulation decisions below have cleared above
let tcheck = 0
if checkfound > 0
  let edge = lastedge + 80n
  let settime = edge - 5n
  let readtime = edge + 10n
  let setvalue = (sourceabove + sourcebelow) / 2 + 20m - (32m - 25e3 * (edge - 300n))
  stop when time > $&settime
  resume
  delete all
  alter vstep dc = $&setvalue
  stop when time > $&readtime
  resume
  delete all
  let edgecheck = edge - 2n
  meas tran tcheck trig v(clk) val=$&vhalf rise=1 td=$&edgecheck targ v(above) val=$&vhalf rise=1 td=$&edgecheck > /dev/null
end

* take the check trip point halfway between the last check decision above and the first below
let clast = 1
let cfirst = 1
let checkdifference = v(inp) - v(inn)
if checkfound > 0
  meas tran clast find checkdifference at=checkabove > /dev/null
  meas tran cfirst find checkdifference at=checkbelow > /dev/null
  if clast > 0.5 or cfirst > 0.5
    let checkfound = 0
  end
end

* report, leaving out a delay whose decision did not finish while clk was high
let threshold_mv = threshold * 1000
let energy_fj = -charge * $&vhalf * 2 / 10 * 1e15
echo
echo "threshold_mv = $&threshold_mv"
echo "energy_fj = $&energy_fj"
if tbelow > 0 and tbelow < 10n and tabove > 0 and tabove < 10n
  let tdec_1mv_ns = max(tbelow, tabove) * 1e9
  echo "tdec_1mv_ns = $&tdec_1mv_ns"
else
  echo "a 1 mV decision did not finish while clk was high"
end
if t20 > 0 and t20 < 10n
  let tclk_req_20mv_ns = t20 * 1e9
  echo "tclk_req_20mv_ns = $&tclk_req_20mv_ns"
else
  echo "the 20 mV request did not rise while clk was high"
end
if checkfound > 0
  let threshold_check_mv = (clast + cfirst) / 2 * 1000
  echo "threshold_check_mv = $&threshold_check_mv"
  if tcheck > 0 and tcheck < 10n
    let tcheck_20mv_ns = tcheck * 1e9
    echo "tcheck_20mv_ns = $&tcheck_20mv_ns"
  else
    echo "the 20 mV check decision did not finish while clk was high"
  end
else
  echo "the check threshold search found no flip"
end

* report the energy of runs of like decisions and its split
if chargeabove < 0 and chargewide < 0 and chargebelow < 0
  let energy_above_fj = -chargeabove * $&vhalf * 2 / 5 * 1e15
  let energy_above_40mv_fj = -chargewide * $&vhalf * 2 / 5 * 1e15
  let energy_below_fj = -chargebelow * $&vhalf * 2 / 5 * 1e15
  echo "energy_above_fj = $&energy_above_fj"
  echo "energy_above_40mv_fj = $&energy_above_40mv_fj"
  echo "energy_below_fj = $&energy_below_fj"
  if chargeclock < 0.5 and chargetail < 0.5 and chargelogic < 0.5
    let energy_clock_fj = -chargeclock * $&vhalf * 2 / 5 * 1e15
    let energy_tail_fj = -chargetail * $&vhalf * 2 / 5 * 1e15
    let energy_logic_fj = -chargelogic * $&vhalf * 2 / 5 * 1e15
    echo "energy_clock_fj = $&energy_clock_fj"
    echo "energy_tail_fj = $&energy_tail_fj"
    echo "energy_logic_fj = $&energy_logic_fj"
  else
    echo "the energy split was not read"
  end
else
  echo "the energy of a run of decisions was not read"
end
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
