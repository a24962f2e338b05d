Railsc sequencer leakage bench

* The sequencer on kit transistors runs its wake with above held high, so
* pgood rises at the first check decision, 84 cycles after en. Its clock is
* then stopped, and the supply current from 1.9 to 2.0 us is its leakage.
.include $ROOT/build/synth/railsc_seq.spice
.csparam vsupply={vdd}

Vsupply vin 0 {vdd}
Vclock clock_drive 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
Rclock clock_drive clk 100
Venable en 0 pwl(0 0 10n 0 11n {vdd})
Vabove above 0 {vdd}

Xseq clk en above run ss_release ss_bypass check pgood vin 0 railsc_seq

* Integrate with gear. With the trapezoidal rule at 500 ps steps the nodes
* ring past the rails and a ramp_count flop takes its D input from after the
* clock edge, so the count jumps by 4 three times and ss_bypass comes early.
.option method=gear

* outputs loaded by the buffer inputs of the top level
Crun run 0 5f
Crelease ss_release 0 5f
Cbypass ss_bypass 0 5f
Ccheck check 0 5f
Cpgood pgood 0 5f

.control
save v(pgood) i(vsupply)
tran 500p 2u

* check that pgood is up before the window
let half = vsupply/2
meas tran pgood_rise when v(pgood)=$&half rise=1 > /dev/null
if pgood_rise > 1.9u
  echo "pgood did not rise before the leakage window"
  quit 1
end
meas tran leakage avg i(vsupply) from=1.9u to=2u > /dev/null
let leakage_na = -leakage/1n
let pgood_us = pgood_rise/1u
echo "pgood_us = $&pgood_us"
echo "leakage_na = $&leakage_na"
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
