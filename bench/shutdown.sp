Railsc shutdown current bench

.include $ROOT/build/synth/railsc_seq.spice
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

* en held low with the clock running, sequencer on kit transistors
Venable en 0 0
Xdut vin 0 vout vref clk en pgood railsc

.save i(Vsupply)
.tran 500p 600n

.control
run
meas tran iin_avg avg i(vsupply) from=200n to=600n
let iin_ua = -iin_avg * 1e6
print iin_ua
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
