Railsc regulation bench

* A toggle cycle at light load lasts up to about 70 pC over the load current.
* Phase 1 takes up to two thirds of it, so 1.8 cycles after the wake always
* hold one whole cycle between like edges of p1. At light load the deck stops
* at the second toggle into phase 1 after tsettle, which closes that cycle,
* and tstop only bounds a record that never closes it.
.param iload=200u
.param tsettle=2.5u
.param light={iload > 150u ? 0 : 1}
.param tstop={tsettle + max(1.5u, 130p/iload)}
.csparam tsettle={tsettle}
.csparam light={light}
.csparam vhalf={vdd/2}

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc
Vsense vout load 0
Xload load 0 processor iavg={iload}

.save v(vout) v(vin) v(en) v(xdut.xcore.p1) i(Vsupply) i(Vsense)
.tran 500p {tstop}

.control
if light > 0
  * run to tsettle, then through one whole toggle cycle
  stop when time > $&tsettle
  run
  delete all
  let edges = 0
  while edges < 2
    if v(xdut.xcore.p1)[length(time) - 1] > $&vhalf
      stop when v(xdut.xcore.p1) < $&vhalf
      resume
      delete all
    end
    stop when v(xdut.xcore.p1) > $&vhalf
    resume
    delete all
    let edges = edges + 1
  end

  * take a few more points past the closing edge
  let tail = time[length(time) - 1] + 2n
  stop when time > $&tail
  resume
else
  run
end
let p1 = v(xdut.xcore.p1)
let iin = -i(vsupply)
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iin iload en
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
