Railsc idle current bench

.include $ROOT/build/synth/railsc_seq.spice
.include $ROOT/bench/sources.inc
.include $ROOT/spice/railsc.sp

* enabled with no load, sequencer on kit transistors
Venable en 0 pwl(0 0 100n 0 101n {vdd})
Xdut vin 0 vout vref clk en pgood railsc

.save v(pgood) v(vin) i(Vsupply)
.tran 50p 2.5u

.control
run
let half_supply = v(vin)[0] / 2
meas tran tpgood when v(pgood)=$&half_supply rise=1
if tpgood > 2u
  echo "idle: pgood rose after the measured window starts"
  quit 1
end
meas tran iin_avg avg i(vsupply) from=2u to=2.5u
let iin_ua = -iin_avg * 1e6
print iin_ua
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
