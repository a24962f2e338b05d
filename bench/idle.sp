Railsc idle current bench

* pgood comes by 2.1 us, 2 us after en, and the window opens 0.1 us later,
* once the sequencer is quiet. It then holds 20 clock periods. With no load
* the stage may not toggle at all after the wake, so the post script takes
* whole toggle cycles if there are any, and otherwise books at vin the charge
* that vout loses towards a toggle beyond the record.
.param tstop=2.6u

.include $ROOT/build/synth/railsc_seq.spice
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

* enabled with no load, sequencer on kit transistors
Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc

.save v(vout) v(vin) v(pgood) v(xdut.xcore.p1) v(xdut.xcore.light) i(Vsupply)
* Integrate with gear, since the trapezoidal rule at 500 ps lets a ramp_count
* flop of the kit-cell sequencer take its D input from after the clock edge
.option method=gear
.tran 500p {tstop}

.control
run
let p1 = v(xdut.xcore.p1)
let light = v(xdut.xcore.light)
let iin = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iin pgood light
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
