Railsc load step bench

.param tstep=3u
.param tstop={tstep + 1.5u}

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc

* DC load stepping from 20 to 400 uA with a 2 ns edge
Vsense vout load 0
Vstep step 0 pwl(0 20u {tstep} 20u {tstep + 2n} 400u)
Bload load 0 I = v(step) * tanh(v(load)/50m)

.save v(vout) v(vin) v(xdut.p1) i(Vsense)
* 500 ps moved the undershoot by 1.5 mV against 50 ps, 200 ps by 0.5 mV
.tran 200p {tstop}

.control
run
let p1 = v(xdut.p1)
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iload
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
