Railsc efficiency bench

* Above 150 uA the window runs at least 1.3 us from the first toggle into
* phase 1 after tsettle, which comes within 0.16 us, and its end is picked
* among the edges of one more repeat of the toggle pattern (1.0 us at 300 uA
* and tt with the stage extracted). At light load a toggle cycle lasts up to
* about 70 pC over the load current, so the deck instead stops at the first
* toggle into phase 1 that lies at least 1.3 us after the window's opening
* edge, and tstop only bounds a record that never closes its window.
.param iload=300u
.param tsettle=2.5u
.param span=1.3u
.param light={iload > 150u ? 0 : 1}
.param tstop={light ? tsettle + span + 140p/iload : tsettle + 2.2u}
.csparam tsettle={tsettle}
.csparam span={span}
.csparam light={light}
.csparam vhalf={vdd/2}

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

* sense each block's supply
Vsense_stage vin vin_stage 0
Vsense_clkgen vin vin_clkgen 0
Vsense_comparator vin vin_comparator 0
Vsense_mode vin vin_mode 0

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin vin_stage vin_clkgen vin_comparator vin_mode 0 vout vref clk en pgood railsc_core
Vsense vout load 0
Xload load 0 processor iavg={iload}

.save v(vout) v(vin) v(en) v(xdut.p1) i(Vsupply) i(Vsense)
.save i(Vsense_stage) i(Vsense_clkgen) i(Vsense_comparator) i(Vsense_mode) i(Vclock)
.tran 500p {tstop}

.control
if light > 0
  * run to tsettle and on to the window's opening toggle into phase 1, then
  * at least span further and on to the closing one
  stop when time > $&tsettle
  run
  delete all
  let edges = 0
  while edges < 2
    if v(xdut.p1)[length(time) - 1] > $&vhalf
      stop when v(xdut.p1) < $&vhalf
      resume
      delete all
    end
    stop when v(xdut.p1) > $&vhalf
    resume
    delete all
    let edges = edges + 1
    if edges < 2
      let closing = time[length(time) - 1] + span
      stop when time > $&closing
      resume
      delete all
    end
  end

  * take a few more points past the closing edge
  let tail = time[length(time) - 1] + 2n
  stop when time > $&tail
  resume
else
  run
end
let p1 = v(xdut.p1)
let iin = -i(vsupply)
let iload = i(vsense)
let iin_stage = i(vsense_stage)
let iin_clkgen = i(vsense_clkgen)
let iin_comparator = i(vsense_comparator)
let iin_mode = i(vsense_mode)
let iclk = -i(vclock)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iin iload en iin_stage iin_clkgen iin_comparator iin_mode iclk
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
