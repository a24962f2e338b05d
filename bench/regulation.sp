Railsc regulation bench

* A toggle cycle at light load lasts up to about 70 pC over the load current.
* Phase 1 takes up to two thirds of it, so 1.8 cycles after the wake always
* hold one whole cycle between like edges of p1.
.param iload=200u
.param tsettle=2.5u
.param tstop={tsettle + max(1.5u, 130p/iload)}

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
