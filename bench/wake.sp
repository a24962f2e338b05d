Railsc wake bench

.param iload=200u

.model seq_model d_cosim simulation="$ROOT/build/cosim/railsc_seq_cosim.so"
.include $ROOT/bench/seq_cosim.inc
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc
Vsense vout load 0
Xload load 0 processor iavg={iload}

* 2.9 us after en shows whether vout stays above 475 mV past the 2 us limit,
* and holds 0.8 us of vout after a pgood as late as 2 us after en.
.save v(vout) v(vin) v(en) v(pgood) i(Vsupply)
.tran 500p 3u

.control
run
let iin = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vin iin en pgood
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
