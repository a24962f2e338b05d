* Railsc clock generator testbench

* Feed the clock generator through its own current sense
Vsupply vin 0 {vdd}
Vsense vin vin_clkgen 0
Vout vout_source 0 0.5
Rout vout_source vout 10

* Enable at 5 ns, then drop run in phase 1 from 115 to 121 ns
Vrun run_source 0 PWL(0 0 5n 0 5.15n {vdd} 115n {vdd} 115.15n 0 121n 0 121.15n {vdd})
Rrun run_source run 1k

* Pulse req six times, the last after the second enable
Vreq req_source 0 PWL(0 0
+ 21n 0 21.2n {vdd} 31n {vdd} 31.2n 0
+ 41n 0 41.2n {vdd} 51n {vdd} 51.2n 0
+ 61n 0 61.2n {vdd} 71n {vdd} 71.2n 0
+ 81n 0 81.2n {vdd} 91n {vdd} 91.2n 0
+ 101n 0 101.2n {vdd} 111n {vdd} 111.2n 0
+ 141n 0 141.2n {vdd} 151n {vdd} 151.2n 0)
Rreq req_source req 100

* Add estimated wire loads on req and run
Creq req 0 5f
Crun run 0 5f

Xclkgen req run p1 p2 vin_clkgen 0 railsc_clkgen
Xstage p1 p2 vout vin 0 railsc_stage

.control
save v(vin) v(p1) v(p2) i(vsense)
save v(xstage.g1) v(xstage.g2) v(xstage.g3) v(xstage.g4) v(xstage.g5) v(xstage.g6) v(xstage.g7)
* Keep the step limit off the 20 ps grid of the req edges. With 20 ps, a long
* quiet stretch ends a rounding error short of the next edge and ngspice stops
* with a timestep too small.
tran 20p 150n 0 19p

* Take the switching threshold from the supply
meas tran supply find v(vin) at=1n > /dev/null
let half = supply / 2

* Average the shutdown current before the first enable
meas tran shutdown_avg avg i(vsense) from=1n to=4n > /dev/null
let shutdown_na = 1e9 * shutdown_avg

* Take the energy of two whole periods, req rising at 21, 41, 61 and 81 ns
meas tran toggle_charge integ i(vsense) from=20n to=100n > /dev/null
let energy_pj = supply * toggle_charge / 2 / 1p

* Time phase 2 to phase 1 after the third req edge
meas tran p2_fall_a when v(p2)=$&half fall=1 td=61n > /dev/null
meas tran p1_rise_a when v(p1)=$&half rise=1 td=61n > /dev/null
meas tran g2_off_a when v(xstage.g2)=$&half rise=1 td=61n > /dev/null
meas tran g5_off_a when v(xstage.g5)=$&half fall=1 td=61n > /dev/null
meas tran g7_off_a when v(xstage.g7)=$&half fall=1 td=61n > /dev/null
meas tran g1_on_a when v(xstage.g1)=$&half fall=1 td=61n > /dev/null
meas tran g3_on_a when v(xstage.g3)=$&half rise=1 td=61n > /dev/null
meas tran g4_on_a when v(xstage.g4)=$&half rise=1 td=61n > /dev/null
meas tran g6_on_a when v(xstage.g6)=$&half rise=1 td=61n > /dev/null
compose off2_a values $&g2_off_a $&g5_off_a $&g7_off_a
compose on1_a values $&g1_on_a $&g3_on_a $&g4_on_a $&g6_on_a

* Time phase 1 to phase 2 after the fourth req edge
meas tran p1_fall_b when v(p1)=$&half fall=1 td=81n > /dev/null
meas tran p2_rise_b when v(p2)=$&half rise=1 td=81n > /dev/null
meas tran g1_off_b when v(xstage.g1)=$&half rise=1 td=81n > /dev/null
meas tran g3_off_b when v(xstage.g3)=$&half fall=1 td=81n > /dev/null
meas tran g4_off_b when v(xstage.g4)=$&half fall=1 td=81n > /dev/null
meas tran g6_off_b when v(xstage.g6)=$&half fall=1 td=81n > /dev/null
meas tran g2_on_b when v(xstage.g2)=$&half fall=1 td=81n > /dev/null
meas tran g5_on_b when v(xstage.g5)=$&half rise=1 td=81n > /dev/null
meas tran g7_on_b when v(xstage.g7)=$&half rise=1 td=81n > /dev/null
compose off1_b values $&g1_off_b $&g3_off_b $&g4_off_b $&g6_off_b
compose on2_b values $&g2_on_b $&g5_on_b $&g7_on_b

* Work out dead times and skew
let dead12_ns = 1e9 * (vecmin(on2_b) - vecmax(off1_b))
let dead21_ns = 1e9 * (vecmin(on1_a) - vecmax(off2_a))
let dead12_out_ns = 1e9 * (p2_rise_b - p1_fall_b)
let dead21_out_ns = 1e9 * (p1_rise_a - p2_fall_a)
let spread_on1 = vecmax(on1_a) - vecmin(on1_a)
let spread_off1 = vecmax(off1_b) - vecmin(off1_b)
let spread_on2 = vecmax(on2_b) - vecmin(on2_b)
let spread_off2 = vecmax(off2_a) - vecmin(off2_a)
compose spreads values $&spread_on1 $&spread_off1 $&spread_on2 $&spread_off2
let skew_ns = 1e9 * vecmax(spreads)

* Count the gate edges found, since a missing one would shrink its list silently
let gate_edges = length(off2_a) + length(on1_a) + length(off1_b) + length(on2_b) + length(spreads)

* Check the phase 8 ns after each req edge, p1 minus p2 is +vdd in phase 1
let phase_diff = v(p1) - v(p2)
meas tran after_1 find phase_diff at=29n > /dev/null
meas tran after_2 find phase_diff at=49n > /dev/null
meas tran after_3 find phase_diff at=69n > /dev/null
meas tran after_4 find phase_diff at=89n > /dev/null
meas tran after_5 find phase_diff at=109n > /dev/null
meas tran after_6 find phase_diff at=149n > /dev/null
let limit = 0.8 * supply
let errors_odd = (after_1 lt limit) + (after_3 lt limit) + (after_5 lt limit)
let errors_even = (after_2 gt -limit) + (after_4 gt -limit) + (after_6 lt limit)
let toggle_errors = errors_odd + errors_even

* Check both phases off while run is low and phase 2 after each enable
let phase_sum = v(p1) + v(p2)
meas tran off_first find phase_sum at=4n > /dev/null
meas tran enable_first find phase_diff at=15n > /dev/null
meas tran off_second find phase_sum at=119n > /dev/null
meas tran enable_second find phase_diff at=135n > /dev/null
let floor = 0.1 * supply
let errors_off = (off_first gt floor) + (off_second gt floor)
let errors_enable = (enable_first gt -limit) + (enable_second gt -limit)
let reset_errors = errors_off + errors_enable

if gate_edges = 18
  echo "dead12_ns = $&dead12_ns"
  echo "dead21_ns = $&dead21_ns"
  echo "skew_ns = $&skew_ns"
end
echo "dead12_out_ns = $&dead12_out_ns"
echo "dead21_out_ns = $&dead21_out_ns"
echo "toggle_errors = $&toggle_errors"
echo "reset_errors = $&reset_errors"
echo "shutdown_na = $&shutdown_na"
echo "energy_pj = $&energy_pj"

* report the CPU time
shell $ROOT/scripts/cpu_seconds $$
.endc

.end
