Railsc efficiency bench

* The window runs at least 1.3 us from the first toggle into phase 1 after
* tsettle, which comes within 0.16 us, and its end is picked among the edges
* of one more repeat of the toggle pattern (1.0 us at 300 uA and tt with the
* stage extracted).
.param iload=300u
.param tsettle=2.5u
.param tstop={tsettle + 2.2u}

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc
Vsense vout load 0
Xload load 0 processor iavg={iload}

.save v(vout) v(vin) v(en) v(xdut.p1) i(Vsupply) i(Vsense)
.tran 500p {tstop}

.control
run
let p1 = v(xdut.p1)
let iin = -i(vsupply)
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout p1 vin iin iload en
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
