# Design notes

Each entry is a failure met during design, with its cause and fix, or an attempt at a budget that is still missed. Figures come from `signoff sim signoff/railsc.toml BENCH --corner CORNER`, on the schematics with estimated wire loads up to the drawn stage and on the extracted stage after it, as named in each entry.

## Power stage

The switch widths were shared out from measured sensitivities of Ro at ss_cold against gate energy at tt, which gives S2 the largest share because its source and drain sit near 1.1 V with its body at vin. Bench `stage` gives, at tt, ss_cold and ff_hot: Ro at 25 MHz and 300 uA of 108, 124 and 113 ohm (budget 130 at ss_cold), Cb1 and Cb2 of 0.70, 0.62 and 0.78% of C1 (budget 1.2%), 582, 557 and 582 pF of on-chip output capacitance, and a driver skew of 92, 109 and 85 ps.

- The first bench printed every `meas` result as a figure. Means, gate charge and driver delays are now taken with `integ` on saved vectors.
- Driver delays taken in a time window were up to 80 ps off, because the window edge fell between time points. Each delay is now the lag of a switch behind its phase input summed over four whole periods.
- Delays taken from the gate-energy run were distorted, because the held plates step in the dead time and kick the S1 and S2 gates through their overlap capacitance. They now come from the free-running 25 MHz run.
- The 25 MHz run settled for only 80 ns at first and read Ro 5 ohm low at ss_cold (124.3 against 129.3 ohm settled). It now settles for 400 ns.
- pfet_01v8 at L = 0.15 um leaks about 27 nA/um at ff and 85 C with 1.9 V across it, against 75 pA/um at 0.18 um. Driver PMOS are drawn at 0.18 um. S1 and S2 keep 0.15 um, because the off S3 limits the path from vin to vout.

Gate energy of switches and drivers, budget 2 pJ per full period:

| Attempt | Change | egate_pj at tt | ro_ohm at ss_cold |
|---|---|---|---|
| 1 | first cut, S1 at L = 0.18 um, last driver stage taper 3.5, Wp/Wn 2 | 2.26 | 120 (80 ns settle) |
| 2 | S1 at L = 0.15 um, Wp/Wn 1.6, last stage taper 4.5 | 2.07 | 120 (80 ns settle) |
| 3 | widths shared out again from measured sensitivities, last stages 5 (PMOS switches) and 6.5 (NMOS switches), every switch 6% wider after the settling fix | 1.95 | 123.8 |

The budget holds at tt (1.95 pJ) and ss_cold (1.64 pJ) and is missed at ff_hot (2.33 pJ), because gate energy scales with the square of the 1.9 V supply and the ff gate charge is higher. Meeting 2 pJ there needs about 15% less switch width, which puts Ro at ss_cold above 130 ohm. The budget comes from the Railsc architecture, not from a row of the specification, and the model will carry the figure of each corner.

## Clock generator

The clock generator was designed against a stand-in of the stage's driver chains. Bench `clkgen` now loads it with the real stage, and the dead time at the switch gates is 0.90 and 0.89 ns at tt, 1.19 and 1.19 ns at ss_cold and 0.73 and 0.72 ns at ff_hot in the two directions, against 0.5 to 1.5 ns, with a driver skew of 0.09, 0.12 and 0.07 ns.

- The first cut leaked 329 nA at ff_hot in shutdown, mostly through its output buffers. pfet_01v8 at L = 0.15 um leaks about 48 nA/um at ff_hot with the full supply across it, against about 2 pA/um at 0.25 um. Every PMOS of the block is drawn at 0.25 um, which brought the leakage to 0.32 nA.
- The longer PMOS pushed the dead time at ss_cold to 1.29 ns. The delay chain's length was cut from 0.5 to 0.45 um, which gives 0.71 to 1.17 ns over the corners.
- ngspice stopped with "timestep too small" at the last req edge when the largest step equalled the 20 ps grid of the edge times. The bench caps the step at 19 ps.
- A failed measurement once left `toggle_errors` printed as 0 from an earlier value. Every figure is computed into a new name, and the dead-time figures are printed only when all 18 gate edges were found.

- With the extracted stage the dead time at ss_cold grew to 1.67 and 1.72 ns, over the 1.5 ns budget (1.24 and 1.27 ns at tt, 0.99 and 1.00 ns at ff_hot), because the stage's drawn phase rails carry 110 fF (p1) and 100 fF (p2) where the output buffers were sized for 40 fF. The buffers were doubled, the top level's estimate on p1 and p2 now covers only the 100 um route from the clock generator to the stage, and the delay chains' length went from 0.45 to 0.4 um. The dead time is now 1.31 and 1.33 ns at ss_cold, 0.98 at tt and 0.78 ns at ff_hot, with a skew of 0.15, 0.11 and 0.09 ns (`signoff sim signoff/railsc.toml clkgen --corner CORNER --samples 0` on the extracted stage).

## Comparator

The comparator is a PMOS-input StrongARM with every device at L = 0.6 um, a 10 x 10 um MIM tail capacitor recharged to vin while clk is low, equalised integration nodes and a NAND output latch. Bench `comparator` gives a threshold of 15.8 mV above inn at tt, 11.2 mV at ss_cold and 20.9 mV at ff_hot. Over 8 mismatch samples at tt (`--samples 8`) the threshold lies between 10.5 and 20.2 mV, with a sigma of 3.7 mV.

- The first cut reset the integration nodes to vss and never regenerated within the clock-high phase, even at tt. pfet_01v8 at L = 0.6 um has a threshold near 1.0 V at tt and 1.1 V at ss and -20 C, so with inputs at 0.5 V the pair has at most 0.3 V of overdrive (0.1 V at ss_cold), and the latch PMOS need the integration nodes a threshold above vss. The integration nodes are now equalised instead of grounded, the pair's well is tied to its common source, the latch PMOS wells to their sources, and the tail capacitor was enlarged.
- Output inverters with 2 um PMOS loaded the latch outputs and slowed regeneration. They are now minimum size.
- A second transient for the step pattern restarted the reference's 100 kohm and 3 pF network, so inn was up to 5 mV off and the 1 mV decisions went the wrong way. The pattern now runs in the same transient as the ramp, with stop, alter and resume.
- Kickback leaves ref 2.2 mV low at the sampling edge at tt. The threshold is measured against the inn pin, so it includes this.

Energy per decision at tt, budget 250 fJ:

| Attempt | Change | energy_fj |
|---|---|---|
| 1 | 3 um tail switch, 16 x 16 um tail capacitor, output inverters with 2 um PMOS | 319.2 |
| 2 | minimum output logic, 2 um tail switch, 12 x 12 um tail capacitor | 275.0 |
| 3 | 10 x 10 um tail capacitor, minimum equaliser, one more pair finger | 264.4 |

At attempt 2 the energy split about 107 fJ for the clock gate and reset delay, 102 fJ for the tail charge and 67 fJ for the output logic.

Clock to request at 20 mV overdrive at ss_cold, budget 1.5 ns: 6.01 ns (3 um tail switch), 6.66 ns (6 um tail switch, wider latch) and 7.12 ns (the design). Decision delay at 1 mV overdrive at ss_cold, budget 5 ns: the decision above the threshold does not finish while clk is high in attempt 1 or in the design, and the 5 mV decisions take 8.7 ns (below) and 11.6 ns (above).

These three budgets are not met with every device at L = 0.6 um, because the pair has about 0.1 V of overdrive at ss_cold and every PMOS of the clock and output logic is slow. The loop still regulates, since an undecided cycle counts as no toggle and the next cycle sees more overdrive. Minimum-length clock and output logic, with L = 0.6 um kept in the pair and the latch, is the next change to try.

## Whole circuit

- The first wake run held vout near 455 mV at 200 uA with 0.7 mA drawn from vin. The processor load drew 1.42 mA, because an ngspice pulse with a zero pulse width keeps the peak until the stop time. The spike now has a 1 ps top.
- Verilator's d_cosim shim takes the vectors on the instance line with the highest bit first, so the first sequencer run never left reset. The instance in bench/seq_cosim.inc lists the bits from the highest down.
- A comment beginning with "Verilator" was read by Verilator as a pragma and stopped the build. The comment was reworded.

## Drawn stage

The stage is drawn by layout/railsc_stage.tcl from the kit's generators: C1 and C2 as 5 x 11 arrays of 30 x 30 um units, the decoupling MIM as a 6 x 12 array over eight PMOS of two 320 um fingers, and one strip of switches (S5 S4 S1, S2, S3 S7 S6) along the arrays' lower edge, each beside its driver chain and in its own tap ring. `signoff run signoff/railsc_stage.toml` gave an area of 260,694 um2 (569.2 x 458.0 um), 346 extracted devices and 115 parasitic capacitors as first drawn. The switches are now drawn in half as many fingers of twice the width, and the stage extracts to 290 devices, 108 of them switch and driver MOS (Gate energy of the drawn stage, below).

| Step | Failure | Cause | Fix |
|---|---|---|---|
| script | the first `getcell` placed nothing | after `load` of the top cell the box still belonged to the device cell | every placement sets the box before `getcell` |
| script | devices drawn at the origin | the kit's draw procedures reset the box | each device is drawn in its own cell and placed as an instance |
| script | straps 5 nm off the contacts | the generator rounds the finger pitch (0.48 um, not 0.475), and some finger widths were off the 10 nm grid | the pitch is computed as the generator rounds it, and five finger widths are rounded to 10 nm, within 0.2% of the schematic in total |
| LVS | vin and vss shorted | a via stack on the decoupling ring reached met3, which is the vss bottom plate of the MIM array above | the ring reaches vin on met2 only |
| LVS | first driver gates off p1 and p2 | the rails were too narrow for a via3, and Magic refused the vias | wider rails and drops, and `make layout` now fails when Magic reports problems |
| DRC | met3.3d and m3.3cd, wide met3 too close | two plates of each switch ended 0.32 um apart | the plates end 0.44 um apart |
| DRC | LU.3, p-diffusion 15 um from an n-tap | the decoupling was first drawn as one device of 16 fingers with taps on its ring only | eight devices of two fingers, each in its own ring, as the schematic's eight instances |
| DRC | nwell.2a | n-wells of neighbouring decoupling devices 1.24 um apart | one n-well over all eight |
| fault | the C1 fault copy still matched | erasing the top-plate via over a 30 x 30 um box left a sliver, because the unit is centred on its contact | the fault erases over 32 x 32 um |

The check copy of `make layout-check` paints the substrate cut under every n-device ring outside the deep n-well. With the S5 ring's strap removed it reported a mismatch, while the ordinary extraction of the same copy matched.

On the extracted stage at 1.7 V and 400 uA (`signoff run signoff/railsc_stage.toml`), vout_t20_mv is 522.6, 517.1 and 521.6 mV at tt, ss_cold and ff_hot, and Cb1 and Cb2 are 0.80, 0.72 and 0.90% of C1. The gate energy rose from 1.60 pJ on the schematic without wire loads to 2.10, 2.03 and 2.21 pJ, over the 2 pJ budget at every corner, because the drawn gate straps and driver wiring add capacitance on g1 to g7. The straps from each array column to its bus have equal length, but the path along the bus to the switch still differs between columns. A stage bench run takes about 20 s of CPU on the extracted netlist against 10 s on the schematic, because the switch fingers are extracted as separate devices (164 MOS against 54 instances, as first drawn).

## Drawn blocks

The comparator, the clock generator, the light-load block and the soft-start are drawn by layout/railsc_comparator.tcl, layout/railsc_clkgen.tcl, layout/railsc_lightload.tcl and layout/railsc_softstart.tcl. Each places the kit's generators and joins them with straight straps, and each sources layout/paint.tcl, which holds the painting helpers that the stage script used to carry and the GDS writer. Each block has its own configuration of kind analog. The figures below come from `signoff run signoff/railsc_BLOCK.toml -j 2` and `signoff sim` on the working tree of commit 5d91eff before it was committed, and the CI runs on commits 5d91eff and b1e296b gave the same figures for every row of signoff/railsc.toml.

| Block | Size (um) | LVS area (um2) | Own rows | Result |
|---|---|---|---|---|
| railsc_comparator | 63.9 x 19.1 | 1220.7 | threshold, threshold_check, check_clock_to_above | DRC and LVS clean, rows missed at ss_cold |
| railsc_clkgen | 27.1 x 11.8 | 321.0 | dead_time_12, dead_time_21 | SIGNOFF PASS |
| railsc_lightload | 32.7 x 8.5 | 280.4 | light_interval | SIGNOFF PASS |
| railsc_softstart | 42.5 x 39.9 | 1692 | time_constant | SIGNOFF PASS |

The clock generator, light-load block and soft-start are simulated extracted in every whole-circuit bench of signoff/railsc.toml. The comparator is not, for the reason under Comparator below.

### Clock generator

The two phase paths are drawn alike in two rows mirrored about a shared vss rail, so p1 and p2 carry 6.76 and 7.03 fF of wiring. The dead time is set by the delay chains, and every fF on a delay node adds about 0.042 ns at ss_cold.

| Drawing | dead12_ns / dead21_ns at ss_cold | Cause | Fix |
|---|---|---|---|
| first | 1.81 / 1.82 | the loop nodes carried 1.5 to 4 fF, from a tall channel and on1 and on2 running over the delay chains | each chain beside the gate it feeds, no PMOS gate head in the chains and buffers, p1 and p2 on m3 over the vin rails |
| second, l = 0.4 um | 1.59 / 1.61 | the remaining wiring of the loop, about 1 fF a node | delay devices at l = 0.3 um |
| second, l = 0.3 um | 1.37 / 1.38 | | |

The extracted dead times are 0.99 / 1.00 ns at tt and 0.77 / 0.77 ns at ff_hot. DRC also asked for the row n-well to be lowered over the generator's wells of the 2 um PMOS (nwell.2a, hvi.5), larger head pads on NMOS reached only through poly (m1.6), and the well edge moved back from the NMOS (diff/tap.9). clock, clock_b and select2 still carry about 7.5 to 8 fF against the 2 fF that the schematic estimated, and the generator draws 1.59 pJ a toggle at tt against 1.31 pJ before.

### Soft-start

The MIM covers the block, with the resistor and switches under its vss bottom plate. MD, MB and MS share one strip of three gates, so ref and vref_sw are each one diffusion. The kit's res_high_po generator draws no dummy ends, so the resistor is six segments, with the outer two tied to the ring. Magic books 132.9 fF of the MIM's own fringe on ref, which raises tau by 4.5%: 0.375, 0.449 and 0.307 us at tt, ss_cold and ff_hot against 0.358, 0.432 and 0.292 us on the schematic. capm.2b moved the top-plate exit 1.3 um west of the plate, and capm.8 and capm.11 put the bottom plate's vss tie below its lower edge, since no via2 may lie under the MIM.

### Light-load block

Every fF on a node that switches in light-load mode costs 1.7 fJ a cycle on first0 or count0, 2.0 fJ on second0 and 0.8 to 0.9 fJ on slot or first1. The extracted devices alone, with every wiring capacitor removed, give 28.35 fJ at tt against 27.92 fJ on the schematic, so the excess is wiring.

| Drawing | energy_fj tt / ss_cold / ff_hot | energy_full_fj tt |
|---|---|---|
| schematic, no wiring | 27.92 / 24.14 / 34.40 | 34.98 |
| schematic, 7.5 fF of estimates (before) | 31.9 | |
| first, six tracks between the rows | 68 | |
| second, three levels between the rows | 59.45 / 51.93 / 69.51 | 87.12 |
| third, bits 0 and 1 in standard-cell style with shared n and p gates on one poly line, li1 straps, mcon only where pinned | 47.48 / 41.48 / 56.61 | 73.80 |

In the third drawing clk carries 1.38 fF, first0 0.79, second0 1.71, count0 2.38, count1 1.82, slot 4.22 and clear_b 10.59 fF. The bits alone still take about 13 fJ of wiring, while the rows below allow about 3.5 fJ above 31.9 fJ in all. interval_ns is 80 and engage_decisions 8 at every corner. The leave times double (0.58, 0.81 and 0.43 ns on a request at tt, ss_cold and ff_hot), which is still within a clock-low phase. Along the way DRC asked for a larger clk pad (met1.6), 0.235 um from a poly contact to p diffusion (licon.9, psdm.5a), a filled notch between a 0.15 and a 0.25 um gate (poly.2), and more room at the pass devices (met1.2, met2.5).

### Comparator

The pair is one ABBA row of ten 3.2 um fingers (A B B A A D1 B A A B) with a short row for the 1.1 um fingers A6 and D2, both sides on one centroid, in its own common well. The check fingers sit four on the west and three on the east of it, each group with half of S3 in its own xsource well. S1 and S2 have their own wells under the pair, and F1 to F7, S4 and S5 share the vin well. The tail capacitors are west of the check fingers, and xp and xn run mirrored across the pair only. The planted layout fault comparator_centroid contacts the east inn finger on the inp row, and LVS reports it.

| Figure (bench comparator) | Extracted tt / ss_cold / ff_hot | Schematic with estimates |
|---|---|---|
| threshold_mv (row 8 to 24) | 14.58 / 3.11 / 19.54 | 15.49 / 11.03 / 20.48 |
| threshold_check_mv (row -25 to -8) | -17.83 / none / -10.76 | -18.68 / -20.83 / -10.02 |
| tcheck_20mv_ns (row at most 9.5) | 6.80 / none / 6.28 | 5.29 / 8.47 / 4.57 |
| tclk_req_20mv_ns | 6.16 / 9.61 / 5.68 | 4.83 / 7.63 / 4.30 |
| energy_above_fj | 191.1 / 145.0 / 234.3 | 149.2 / 112.6 / 185.3 |

At ss_cold the regulation trip point falls to 3.1 mV, and the check search finds no flip, so neither check figure is printed. Removing the extracted capacitance of dp and dn alone brings ss_cold back to 12.5 mV and 9.04 ns, with the check trip point at -9.8 mV, and an ideal latch node of 1.5 fF still leaves the check trip point at +4.2 mV, so the circuit must be retuned for the drawn capacitance. The wiring is 3 to 7 times the estimates: xp 5.57 fF, xn 5.27, dp 3.03, dn 2.88, reset 3.88, eval 4.59, latchreset 3.37 and common 22.58 fF, of which 10.05 fF is the pair's well to substrate. The first cut had xp and xn at 7.7 fF and dp and dn at 5.5 fF, because ring sides under the channel tracks and neighbouring tracks coupled the clock nodes. The channel now holds three tracks, with static nets between clock nets and check, checkb and force on m4.

Because the drawn comparator gives no check decision at ss_cold, pgood would not rise there, and the load step, which waits for a light-load decision, would find none. The comparator cell in signoff/railsc.toml therefore keeps its schematic with the estimated wire loads, and LVS of the drawing runs against a copy without them (build/layout/railsc_comparator_lvs.sp, written by make).

### Whole circuit

With the clock generator, light-load block and soft-start extracted and the comparator on its schematic, `signoff sim signoff/railsc.toml efficiency --corner tt --samples 0 --at iload=10e-6,30e-6,100e-6` gave 44.41%, 57.94% and 65.10%, the same bench at ss_cold and ff_hot at 10 uA 44.90% and 37.87%, and bench idle 2.34 uA in light-load mode at tt. efficiency_30u, efficiency_10u_corners and idle_current_light are therefore missed, and signoff/pending lists them. The model bench at tt gave model_efficiency_10u 43.98% and agreement_10u_pp 0.44.

The load step at ss_cold first stopped with "light-load mode not engaged at the step's earliest time". With the clock generator and the soft-start both extracted, a request fell within eight decisions of 2.9 us, so the mode had left and not yet come back. Each block alone passed. The bench now waits up to 1 us past 2.9 us for the mode to engage before it places the step.

### Time first

The whole of `.ci/run` on commit b1e296b, with these blocks, took 2152 s of wall time and 9,719 s of CPU time on 8 cores (README, Results).


Each row is `signoff sim CONFIG efficiency --corner tt --samples 0 --at iload=10e-6`, with CONFIG a copy of signoff/railsc.toml in build/ that gives one more cell its layout. The runs shared the machine with two to five other simulations, which moves cpu_s by a tenth or more, so the rows compare only roughly.

| Extracted beside the stage | cpu_s | Other runs at the time |
|---|---|---|
| none (schematic blocks) | 217.7 | 2 |
| soft-start | 230.6 | 2 |
| clock generator | 308.0 | 4 |
| light-load block | 302.7 | 4 |
| comparator, first cut | 362.7 | 4 |
| clock generator, light-load block, soft-start | 401.2 | 6 |

## Comparator check threshold

pgood comes from check decisions at a threshold about 30 mV under the regulation threshold. With check high, seven extra 3.2 um fingers on the inn side join the pair through a drain switch and a source switch, and an xp dummy switch with seven dummy drains keeps the integration nodes matched. With check low, the fingers are parked at vin and load neither xn nor common, so the regulation figures do not move.

| Attempt | Change | Regulation tt (mV) | Check tt / ss_cold / ff_hot (mV) | Result |
|---|---|---|---|---|
| 1 | three fingers on common, drain switch only | 16.96 | 6.1 at tt | the fingers follow common every cycle and kick inn |
| 2 | source and drain switches, fingers parked at vin, four then five fingers | 15.80 | -13.7 / +19.0 / -5.0 | ss_cold check decisions do not finish while clk is high |
| 3 | a 14 x 14 um tail capacitor that joins ctail only during a check, seven fingers | 15.81 | -20.9 / -20.2 / -9.4 | kept |
| 3, final | as 3, with the forced packet of the pgood section loading eval | 16.79 | -17.9 / -18.2 / -5.4 | regulation thresholds 16.8, 11.2 and 22.7 mV, so the check sits 28 to 35 mV lower |

At ss_cold the check fingers and dummies share the fixed tail charge, so common started 70 mV lower and the pair, which is near its threshold there, integrated twice the capacitance with less current. The check-only tail capacitor restores the charge and costs nothing in regulation decisions, since it is held at vin while check is low. Gating the fingers' gates instead of their source and drain kicked the gate by 90 mV through the switch, and a floating finger island drifted and forward-biased the xp dummy.

Over 8 mismatch samples at tt (`--samples 8`) on the final circuit, the regulation threshold lies between 15.8 and 25.6 mV (sigma 3.9 mV) and the check threshold between -19.9 and -9.5 mV (sigma 3.6 mV). A check decision 20 mV over its threshold sets above 5.1, 8.9 and 4.0 ns after the clock edge at tt, ss_cold and ff_hot, so it finishes within the clock-high phase.

When a check starts, the parked fingers' channel falls from vin to common and pulls inn down through the gate capacitance, by 12.9 mV at tt, 8.0 at ss_cold and 19.6 mV at ff_hot in the comparator bench with its 100 kohm and 3 pF reference. The next regulation decision sees inn about 0.9 mV high. In the whole circuit the check comes after ss_bypass, when the reference is driven through the bypass switch and the kick decays faster.

## pgood

| Attempt | Rule | Least vout after pgood, 400 uA, 1.7 V (mV) | Result |
|---|---|---|---|
| 1 | first check on the eighth decision after ss_bypass | 467.1 (ss, -20 C), 470.6 (tt, -20 C) | pgood at 1.49 us, while the rail was still following the bypass step |
| 2 | first check on the sixteenth decision | 474.5 (ss, 85 C) | the check decision read above and requested no packet at full load, so the rail missed one |
| 3 | as 2, and every check cycle requests a packet from the rising clock edge | 482.1 to 491.5 over the three corners at -20 and 85 C | kept |

Each run is `signoff sim signoff/railsc.toml wake --corner CORNER --samples 0` on the extracted stage. pgood rises 1.65 us after en at every corner and temperature of the rows. The forced packet costs one extra toggle at light load, once, because pgood rises at the first check that reads above. The comparator's regulation threshold moved from 15.8 to 16.8 mV at tt with the extra gate load on eval, and its energy per decision from 266 to 277 fJ, within the 318 fJ that idle_current allows.

## Crossings

- At ss, -20 C and 1.7 V with typical passives the 1 mV decision never set above, the bench's `meas` of tabove failed, and signoff voided the whole comparator run because later lines use that value. The bench already printed tdec_1mv_ns only when both decisions finish within clk high, so tabove and tbelow are now the comparator bench's may_fail measures, and the run reports its other figures.
- scripts/crossings.py first stopped on a figure printed as `none` (the failed tabove), and it did not recognise the figure lines of the stage, which carry the `at` values after the corner. It now leaves out `none` figures, which then count as misses, reads the `at` values, and fails a run whose figure line it cannot read.
- The clock generator's dead time over 1.5 ns at ss was the only crossing miss that was mended (Clock generator, above). The others are the block budgets in signoff/pending.
- `make crossings` on commit 5777606 ran the cut comparator and the light-load block at the crossings for the first time. The light-load block engages after eight decisions and decides every 80 ns at all four, and misses only its energy budget (27.6 to 38.6 fJ). The comparator's check decision takes 8.68 and 8.84 ns at the two slow crossings, under 9.5 ns, and its regulation threshold lies between 7.5 and 20.9 mV. Every miss there is a block budget that signoff/pending lists, and Ro at the slow crossing with low passives is 134.3 ohm on the redrawn switches.

## Run time

ngspice caps its internal step at the print step of `.tran`, so each deck's step was chosen by comparing its figures at tt with a 50 ps run, keeping the coarsest step within 1 mV and 0.2 points. Each figure is from `signoff sim signoff/railsc.toml BENCH --corner tt --samples 0` with the deck's `.tran` step changed.

| Deck | Figure | 50 ps | 200 ps | 500 ps | 1 ns | CPU (s), 50 ps / 500 ps |
|---|---|---|---|---|---|---|
| regulation, 200 uA | vout_mean_mv, schematic | 520.83 | | 520.84 | 520.84 | 117 / 53 |
| regulation, 200 uA | vout_mean_mv, extracted | 521.45 | | 520.63 | | 181 / 85 |
| regulation, 10 uA, 1.9 V | vout_mean_mv, schematic | 533.75 | | 533.50 | 533.47 | 395 / 158 |
| regulation, 10 uA, 1.9 V | vout_mean_mv, extracted | 534.25 | | 534.08 | | 644 / 265 |
| efficiency, 4.7 us | efficiency_pct, schematic without wire loads | 73.648 | 73.639 | 73.635 | | 145 / 68 |
| efficiency, 4.7 us | efficiency_pct, extracted | 69.400 | 69.351 | 69.384 | | 216 / 111 |
| wake | wake_us, schematic | 1.0076 | | 1.0075 | 1.0076 | 84 / 40 |
| wake | wake_us, extracted | 1.0478 | | 1.0477 | | 139 / 63 |
| loadstep | undershoot_mv, schematic | 31.17 | 31.69 | 32.65 | 32.92 | 141 / 54 |
| loadstep | settled_mean_mv, schematic | 516.28 | 516.75 | 515.98 | 515.97 | |
| loadstep | undershoot_mv, extracted | 19.87 | 19.83 | 19.91 | | 203 / 84 |
| loadstep | settled_mean_mv, extracted | 517.13 | 516.43 | 516.46 | | |
| idle | iin_ua, schematic | 5.770 | | 5.721 | 5.717 | 401 / 80 |
| idle | iin_ua, extracted | 5.686 | | 5.647 | | 451 / 95 |
| shutdown, ff_hot | iin_ua, schematic | 0.01536 | | 0.01490 | | 75 / 18 |

Every deck now uses 500 ps except the load step, which uses 200 ps (68 s of CPU at tt on the schematic), because at 500 ps its undershoot moved by 1.5 mV on the schematic. That difference comes from a toggle 20 ns later before the step, which changes the charge on the output when the step arrives, so the load step is the deck most sensitive to the step cap. On the first efficiency deck, which stopped at 4 us, the 500 ps run read 0.32 points under the 50 ps run, because no end of the window lay within 2 mV of its starting vout. The deck now stops at 4.7 us, which holds a whole repeat of the toggle pattern to choose the end from. The peak input current at wake moved from 2.70 to 2.83 mA between the extracted 50 and 500 ps runs, which the 5 mA stretch row allows.

The light-load decks stop as soon as their window closes. Up to 100 uA the efficiency deck stops at the first toggle into phase 1 at least 1.3 us after the window's opening edge, and the regulation deck up to 150 uA at the second toggle into phase 1 after 2.5 us, which closes one whole toggle cycle. The 10 uA regulation deck at 1.9 V and tt then stopped at 9.6 us instead of 15.5 us (`signoff sim signoff/railsc.toml regulation --corner tt --samples 0 --at iload=10e-6 --at vdd=1.9`, on the working tree before commit b4b5798). The load step now waits for a decision of the light-load mode, so it lands between 2.9 and 3.0 us.

### Model bench time-out

The model bench ran its eight decks one after another: at tt the six block decks, then the efficiency deck at 300 uA and at 10 uA. In `.ci/run` on a clean clone of commit afedf2f (8 cores, a machine on which bench lightload on the schematic took 66.6 s of CPU alone, where an earlier version of the block took 33.1 s in the runs under Light-load mode block, Testbench), the tt run had not finished after its 30 minutes: the block decks took 443 s of CPU and the efficiency deck at 300 uA 536 s, and the 10 uA deck was still running. model_efficiency, model_agreement, model_agreement_10u and model_efficiency_10u gave no value, and the mode_stuck fault, whose row is model_efficiency_10u, could catch nothing. The whole run took 5661 s of wall time and 29,938 s of CPU time.

The bench now runs its decks on three workers, one ngspice thread each, the two whole-circuit decks first, so it lasts about as long as its longest deck. Each deck keeps its own folder and input, so the figures do not move: `signoff sim signoff/railsc.toml model --corner tt --samples 0` then took 12.1 minutes of wall time beside the same command at ff_hot, and gave 64.04%, 0.71 pp, 43.98% and 0.44 pp, the figures of the CI run on commit b1e296b.

In the next `.ci/run` on a clean clone, of commit 779b431, the model bench at tt finished in about 19 minutes, but the regulation deck at ff_hot, 10 uA and 1.9 V had not finished after its 20 minutes, so vout_mean gave no value at that point. On the run on afedf2f that deck had taken 981.7 s of CPU, and with eight or more simulations sharing the eight cores a deck takes about 1.3 times its CPU time in wall time. The regulation and efficiency benches, whose longest decks take 700 to 1000 s of CPU on this machine, now have 30 minutes, the most that signoff allows a run. The time-out is the wall time that signoff waits for a run; no deck, step or stopping count changed.

## Measurements

- The efficiency correction first took all 730 pF at vout as capacitance to vss, and moved the figure the wrong way on real records. The 450 pF of PMOS decoupling has its gate on vout and its channel on vin, so its energy falls as vout rises. The correction now takes 280 pF to vss and 450 pF to vin. It stays small because the window ends where vout is nearest its starting value, and on the extracted record at tt the 2.000 us window ends 0.003 mV from its start.
- The efficiency figure still depends on the window's length by up to 1 point when the window is not a whole repeat of the toggle pattern, because the packets within a repeat differ in size. The nearest-vout end picks a whole repeat on every record read so far.
- With no load at tt the stage makes its last toggle during the wake and none after it. vout rests about 20 mV over the regulation threshold and creeps up at about 5 uV/us from leakage, so no whole toggle cycle exists. The idle figure is then the mean over whole clock periods from 2.2 to 2.6 us, and the measurement refuses a record in which vout falls across the window.
- An idle run to 10 us did not finish in the bench's 20 minutes, because the sequencer on kit transistors costs about 2 CPU minutes per simulated microsecond at 50 ps.

## Model

railsc/model.py follows the output-impedance model of the reference thesis (doctoral thesis on fully integrated switched-capacitor DC-DC converters for near-threshold adaptive processors, sections 2.1 and 2.4). Ro is the root-sum-square of the slow-switching limit kc/(Ctot f) and the fast-switching limit Rfsl, and the switching frequency is the one at which Ro carries the load from vin/3 down to vout. The two limits come from the stage bench's open-loop Ro at one toggle every 20 ns and every 200 ns (f of 25 and 2.5 MHz). The fit gives kc of 0.392 to 0.393 at the three corners against 4/9 for a 3:1 Dickson whose output capacitance is small, because the 690 pF at vout holds the output while the flying capacitors share charge.

The first form of the mean output, the trip point plus half a toggle's step, read 528 mV at 300 uA and tt against 518.9 mV in the efficiency record, which is about 1.2 points of efficiency. The waveform shows why. A sample falls under the trip point when a processor spike (about 15 mV at 300 uA) carries it across, so the sample before a toggle lies on average half a spike under the trip point. The packet then arrives 9 to 12 ns after the clock edge (comparator, driver, and the flying pair's charge-sharing time constant Rfsl C1 C2/(C1 + C2)), while the load goes on drawing. The mean output is therefore the trip point, less half a spike's drop, plus half a toggle's step, less the droop over that delay, all on the capacitance that holds vout (the stage's output capacitance, the bench's 100 pF and the flying pair in series). The spike terms belong to the processor profile of the benches.

The model's control loss is the comparator's energy per decision at 50 MHz, the clock generator's energy per period (its own supply in bench clkgen, with the extracted stage as its load, 1.34 pJ at tt) and the sequencer's leakage after pgood (bench sequencer_leakage, 3.5 nA at tt in the CI run on commit 9644790). The comparator's offset is the input pair's alone, from the kit's threshold mismatch parameter of pfet_01v8 (5.856 mV um per device, sw_mm_vth0_sky130_fd_pr__pfet_01v8 in the kit's continuous/models_global.spice), 2.79 mV for one sigma. Its noise is an estimate from .noise at a frozen mid-integration bias (bench comparator_noise), 244 to 358 uV rms over the corners, integrated over 1/(2 Tint). The least efficiency takes the trip point 3 sigma either side.

On the tree committed with the model, `signoff sim signoff/railsc.toml model --corner C` gave an agreement of 0.01, 0.31 and 0.41 points at tt, ss_cold and ff_hot, with the model's mean output within 1.0 mV of the transistors' at 300 uA.

## Planted fault in the S2 driver

The planted circuit fault reverses the taper of the S2 driver chain, in the schematic and the drawn stage together, so that the copy still passes LVS. The plan expected it to raise the gate energy that the model reads and pull model_efficiency under 50%. It does not. With the patch, `signoff sim signoff/railsc.toml model` read model_efficiency 62.01% at tt and 63.45% at ss_cold, against 62.00% and 63.45% without it, and the transistors' efficiency at 300 uA moved from 69.35 to 69.41% at tt. The extracted stage bench shows why: the reversed chain's small last stage switches S2's gate more slowly (driver delay 720 against 320 ps, skew 535 against 135 ps at tt), but the gate energy per period that vin supplies falls from 2.39 to 2.29 pJ, because the wide first stage is now charged from p2, while the clock generator's energy, which now includes that first stage's input, rises from 1.34 to 1.42 pJ at tt. Ro at 25 MHz rises only from 106.6 to 107.2 ohm.

What the slip does change is timing. S2 now turns off about 0.4 ns later, which comes out of the dead time from phase 2 off to phase 1 on. `signoff sim signoff/railsc.toml clkgen` on the patched copy read dead21_ns 0.541 ns at tt and 0.406 ns at ff_hot, against 0.98 and 0.78 ns without it, so the dead_time_21 row (0.5 to 1.5 ns) catches the fault at ff_hot, and the fault entry names that row. The model rows do not move because the switches still do not overlap. Of the whole-circuit benches only the efficiency deck inside the model bench was run on the patched copy.

## Sequencer testbench and flow

- The Verilator testbench (bench/seq/railsc_seq_tb.sv) runs a cycle model of the wake plan beside the RTL and compares every output 1 ns after each clock edge, through wakes in both clock phases, en pulses shorter than a clock, restarts during the ramp and 200 random en patterns, and counts every edge of the gated clock in shutdown and after pgood. The planted pgood fault (pgood at the end of the ramp count) gave 23,206 failures.
- In Icarus, en held low by a declaration from time 0 has no edge, so the RTL's asynchronous reset never acts and every output reads X. Silicon resets on the level, and the Verilator co-simulation starts at zero. The reset test drives en low with `#0 en = 0`, which makes an edge after every register process is waiting.
- The flow's own port buffers were clkdlybuf4s15_1 delay cells, which Magic's DRC flags for licon.8a (14 errors) and which add about 0.6 ns at each port. The ports are now buffered with buf_2, and the final GDS has no Magic DRC error. ORFS's KLayout DRC is not part of `make finish`, so scripts/flow.sh runs the `drc` target after it.
- The setup slack (0.171 ns) is set by above, which is given 9.5 ns of input delay because a check decision took up to 9.3 ns at the slow crossings. The flow times both corners in one session and pairs slow data with the fast clock latency. The slow corner timed alone gave 0.41 ns. The path from pgood to the clock gate's A_N input is not timed by the flow. At the slow corner pgood reached the gate 1.83 ns after the falling clock edge, which leaves about 8 ns of the low phase.
- The flow report reader first took the last router count that was a number, so a garbled last count let an earlier pass's count through. Its test (tests/test_flow_report.py) found this, and the reader now refuses a last count that is not a number.
- The sequencer on kit transistors raised pgood 12 cycles early in bench sequencer_leakage (1.43 against 1.67 us with en at 10 ns). The gate-level Verilog, its SPICE netlist and the flow's netlists all match the RTL cycle for cycle in Icarus, so the cause lay in the simulation. With the trapezoidal rule at 500 ps steps the nodes rang past the rails, and ramp_count's bit 2 took its D input from about 0.6 ns after the clock edge on three edges, so the count jumped by 4 each time and ss_bypass came at edge 55 instead of 67. The decks that run the counting sequencer on kit cells (sequencer_leakage and idle) now integrate with gear. pgood then rises 1.65 us after en, as in the RTL, and idle_current at tt moved from 5.855 to 5.879 uA (`signoff sim signoff/railsc.toml idle --corner tt --samples 0`). The shutdown deck holds en low, so its counters never run.

## Gate energy of the drawn stage

The stage's gate energy is the charge that vin supplies in one full period to the switch gates g1 to g7 and to the internal nets of the seven driver chains, times vin. Bench `stage` measures it with every plate held on its ideal waveform, so that vin feeds the drivers alone, and prints it as egate_pj. The architecture budgets 2 pJ.

Note that the figure depends on the supply. `signoff sim signoff/railsc.toml stage --corner CORNER --samples 0` runs at the corner's own supply (1.8, 1.7 and 1.9 V), while `signoff run signoff/railsc_stage.toml` runs the stage at 1.7 V and 400 uA at every corner for its full_rate_output row. On the drawn stage as first committed, the two give 2.39 and 2.10 pJ at tt.

### Where the extra energy sits

On the schematic without wiring the stage needs 1.81 pJ at tt and 1.8 V, and on the extracted stage 2.39 pJ, so the layout adds 0.57 pJ. The table splits that between the nets. The wiring is the sum of the coupling capacitors on each net in the extracted netlist of `signoff run signoff/railsc_stage.toml`. The charge is what the net's pull-up PMOS draws from vin in one period. It was taken from a copy of the stage bench's gate-energy run (tt, 1.8 V, the same four periods), run in plain ngspice once on spice/railsc_stage.sp and once on the extracted netlist. That deck is not part of the project.

| Net | Drives | Wiring, extracted (fF) | Charge, schematic (fC) | Charge, extracted (fC) | Extra energy (fJ) |
|---|---|---|---|---|---|
| g1 | S1 gate | 13.6 | 143.8 | 172.8 | 52 |
| g2 | S2 gate | 28.9 | 278.3 | 331.0 | 95 |
| g3 | S3 gate | 8.9 | 73.4 | 91.6 | 33 |
| g4 | S4 gate | 10.6 | 89.3 | 110.8 | 39 |
| g5 | S5 gate | 8.1 | 68.7 | 84.9 | 29 |
| g6 | S6 gate | 8.1 | 68.2 | 84.6 | 29 |
| g7 | S7 gate | 10.6 | 89.9 | 111.0 | 38 |
| g1_1 | S1 driver, stage 1 output | 6.8 | 21.0 | 36.8 | 28 |
| g1_2 | S1 driver, stage 2 output | 8.6 | 44.5 | 58.8 | 26 |
| g2_1 | S2 driver, stage 1 output | 7.1 | 26.4 | 42.9 | 30 |
| g2_2 | S2 driver, stage 2 output | 9.7 | 72.9 | 94.7 | 39 |
| g3_1 | S3 driver, stage 1 output | 6.4 | 18.4 | 33.0 | 26 |
| g4_1 | S4 driver, stage 1 output | 6.6 | 20.7 | 35.8 | 27 |
| g5_1 | S5 driver, stage 1 output | 6.3 | 17.9 | 32.1 | 26 |
| g6_1 | S6 driver, stage 1 output | 6.3 | 17.8 | 32.2 | 26 |
| g7_1 | S7 driver, stage 1 output | 6.6 | 20.7 | 35.7 | 27 |

The 153 fF of wiring on these sixteen nets, with the crowbar current that its slower edges bring, accounts for the whole difference. The switch gates carry 0.32 pJ of it and the nine internal driver nets 0.25 pJ. g2 is the largest single net at 0.095 pJ. Most of its 29 fF lies inside the S2 cell itself: a Magic extraction of that cell alone gives 20 fF on its gate, 8 fF of it to the n-well and 9.5 fF to source and drain, from the poly contact and gate row length that each of its 48 fingers brought and from the coupling between its gates and its source and drain columns. Every other switch gate follows the same pattern on a smaller scale. Each first-stage output carries about 6.5 fF of wiring, about as much as the devices on it, so its charge nearly doubles. The slower edges add crowbar current in the next stage, so the extra energy on an internal net is about a quarter more than its wiring times vin squared.

### Attempts

| Attempt | Change | egate_pj tt / ss_cold / ff_hot, corner supply | egate_pj at 1.7 V | ro_t20_ohm at ss_cold | full_rate_output (mV) | efficiency_pct at tt | Result |
|---|---|---|---|---|---|---|---|
| 0 | drawn stage as first committed | 2.386 / 2.032 / 2.829 | 2.100 / 2.032 / 2.214 | 124.95 | 522.6 / 517.1 / 521.6 | 69.35 | |
| 1 | switches in half as many fingers of twice the width (S1 8 x 7.76 um, S2 24 x 7.66 um, S3 4 x 8 um, S4 and S7 6 x 7 um, S5 and S6 4 x 6.5 um), source and drain straps 0.28 um apart where they are over 3 um wide | 2.332 / 1.987 / 2.765 | 2.054 / 1.987 / 2.159 | 123.76 | 523.3 / 517.5 / 521.2 | 69.53 | kept |
| 2 | as 1, with each driver's n and p columns 0.7 um closer to the chain's middle and the drain join across the gap no taller than 0.6 um | 2.288 / 1.945 / 2.721 | 2.021 / 1.945 / 2.125 | 123.72 | 523.3 / 517.6 / 521.2 | 69.65 | kept |

The egate_pj, ro_t20_ohm and cb columns come from `signoff sim signoff/railsc.toml stage --corner CORNER --samples 0`, the 1.7 V figures and full_rate_output from `signoff run signoff/railsc_stage.toml`, and the efficiency from `signoff sim signoff/railsc.toml efficiency --corner tt --samples 0`. Both attempts passed DRC with zero errors, LVS and the C1 top-via fault in that signoff run, and `make layout layout-check` reported an LVS match. The two fault patches under tests/faults still apply.

| Figure | Attempt 0 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| Wiring on g1 to g7 and the driver nets (fF) | 153.1 | 138.2 | 129.9 |
| ro_t20_ohm tt / ff_hot | 106.64 / 109.93 | 105.19 / 110.98 | 105.16 / 110.96 |
| cb1_pct tt / ss_cold / ff_hot | 0.804 / 0.723 / 0.901 | 0.802 / 0.721 / 0.898 | 0.802 / 0.721 / 0.898 |
| dead12_ns / dead21_ns tt | 0.981 / 0.986 | 0.973 / 0.980 | 0.975 / 0.980 |
| dead12_ns / dead21_ns ss_cold | 1.315 / 1.328 | 1.304 / 1.321 | 1.306 / 1.321 |
| dead12_ns / dead21_ns ff_hot | 0.785 / 0.784 | 0.778 / 0.778 | 0.780 / 0.778 |
| Efficiency window (us) | 1.84 | 1.56 | 1.84 |

The dead times come from `signoff sim signoff/railsc.toml clkgen --corner CORNER --samples 0`. Ro at 25 MHz rises by 0.9% at ff_hot and falls by 1% at ss_cold, where its budget applies. Cb1 and Cb2 fall slightly, because the drain regions on b1 and b2 have less perimeter in fewer, wider fingers. The efficiency window of attempt 1 ended earlier than the others, so that figure compares less well. The schematic gives each switch the finger count that is drawn, with the drawn drain and source areas shared evenly between its instances, so the stage now extracts to 108 MOS instead of 164.

### What remains

The 2 pJ budget now holds at ss_cold (1.945 pJ). At 1.7 V it is missed by 0.02 pJ at tt and 0.13 pJ at ff_hot, and at the corners' own supply tt reads 2.29 pJ and ff_hot 2.72 pJ. The efficiency at 300 uA is 69.65% against the 70% stretch row. The remaining wiring is about 130 fF. Each first-stage output still carries about 6 fF, about two thirds of it inside the driver cells (gate rows, bar and poly contacts at both ends of each finger, and the drain straps), and S2's gate still carries 21 fF. The two attempts saved about 3.8 fJ per fF of wiring at ff_hot and 1.7 V, so meeting 2 pJ there this way would take about 35 fF less.

The other whole-circuit rows (regulation, wake, load step, idle and shutdown), the mismatch runs, the model bench and the crossings were not rerun on this layout.

The CI run on commit d2e3f73 read 69.98% at 300 uA. With the light-load block of attempt 8 (Light-load mode block) the same row read 70.05% in the CI run on commit 2ff53a5, so the stretch row is met, by 0.05 points. The block draws 1.18 uA of the 124 uA input in that run, because at 300 uA the mode seldom engages and the block runs at its full-rate energy.

## Light-load mode block

railsc_lightload (spice/railsc_lightload.sp) cuts the comparator's decision rate from 50 MHz to 12.5 MHz once the rail has needed no packet for eight decisions in a row. It drives the comparator's decide pin, which gates the run side of the comparator's clock gate, so the comparator's clock pins stay on the pad clock. The block is built from sky130_fd_pr__nfet_01v8 and pfet_01v8 devices only and has vin as its only supply.

### Operation

A two-bit ripple counter counts the falling edges of clk. Bit 0 is a falling-edge true single-phase toggle stage and is the only stage that sees the 50 MHz clock. Bit 1 is the same stage, clocked by the falling edges of count0. The counter is cleared asynchronously while req is high or pgood is low. Because req overlaps the falling clk edge of its own cycle, that edge is not counted.

The second node of bit 1 (slot) is high only while count0 and count1 are both low, that is, in one clock period out of four and in the cleared state. It rises only after count0 has fallen, so it carries none of the ripple counter's transient states.

Four set-only latches, cleared with the counter, count two wraps of bit 1:

| Latch | Set by | Set at count |
|---|---|---|
| started | count1 high | 2 |
| armed | started and slot high | 4 |
| primed | armed and first1 high | 5 |
| light | primed and slot high | 8 |

primed is set from first1, the first node of bit 1, and not from count1, because count1 is still falling when armed rises at count 4. first1 stays low through count 4 and rises at count 5. light therefore rises on the eighth falling edge after the last req, while clk is low, just after slot. Once light is set no latch node moves until the next clear. count1, first1 and slot reach the inputs of started, primed and armed through NMOS pass devices gated by light_b, so in light mode the count nodes no longer charge those gates. light takes slot directly, because through a pass device it rose 10 ns after slot at ss_cold.

decide is run AND (NOT light OR slot). In full-rate mode decide follows run. In light mode decide is high in the clock period that follows each fourth falling edge, so every decision is 80 ns apart. decide changes only after a falling clk edge, so the clock gate never shortens a clock-high phase. A req in light mode comes from a decision that had slot high, and the clear keeps slot high, so decide stays high through the clear and the next rising edge is a decision again. light falls at once on req and when pgood falls.

While pgood is low the clear holds the second node of both stages high. No node then follows clk, and decide equals run.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz pad clock, shared with the comparator's clock pins |
| run | input | enable from the sequencer |
| pgood | input | power good, the mode is allowed only while it is high |
| req | input | comparator request, clears the count and light |
| decide | output | to the comparator's decide pin |
| light | output | high in light-load mode |
| vin, vss | supply | |

A PMOS that is off in shutdown with the supply across it is drawn at l=0.25, because pfet_01v8 at l=0.15 leaks about 30 nA/um at ff_hot. The PMOS devices that are on in shutdown, or that have no voltage across them there, are drawn at l=0.15 to reduce the load on the count nodes. Every other device is minimum size, and the decide inverter is minimum too, since it settles decide's load of about 9 fF well inside the clock-low phase. A diffusion between two gates of a stack has no contact and is taken as 0.21 um long (0.0441 um² and 0.63 um a device). Two devices that share a contacted diffusion take half of it each.

Note that the latch nodes are dynamic for a short time. Each one floats high from the set of the latch before it, or from the clear for started, to its own set, which takes at most 60 ns while clk runs.

### Testbench

bench/lightload.sp drives the block from a 100 ohm clock source with 200 ps edges, run and pgood through 1 kohm with 150 ps edges, and req through 100 ohm as the comparator gives it (rising 4 ns after a rising clk edge and falling 1 ns after the next falling edge). decide loads the real railsc_comparator, held above its threshold on its own supply, plus 3 fF, the top level's estimate for 30 um of wire. req carries 10 fF. The comparator's inputs are fed through 1 kohm, because with the sources right on its input gates the 20 ps run stopped with a time step too small at some clock edges. The block has its own current sense, so the energy figures contain the block alone, including the charge into decide's load.

The sequence runs 1420 ns, with rising clk edges at 5 + 20k ns:

| Edges | Section |
|---|---|
| 0 to 3 | shutdown with clk running |
| 4 and 5 | wake, run high and pgood low |
| 6 to 23 | full rate, req on edges 7, 11, 15, 19 and 23 |
| 24 to 48 | light-mode entry, light mode, and an exit by req on edge 48 |
| 49 to 57 | light mode again, then an exit by pgood alone at 1160 ns |
| 58 to 68 | two edges with pgood low, light mode again, then an exit by run and pgood together at 1380 ns |
| 69 and 70 | shutdown |

| Figure | Meaning |
|---|---|
| engage_decisions | decisions after the last req before the first skipped edge, less the slot decision after light rises |
| interval_ns, interval_min_ns | longest and shortest time between decision edges in light mode, edges 33 to 48 |
| leave_req_ns | req rising to light falling |
| next_decision_ns | from the req's clock edge to the next decision edge |
| leave_pgood_ns, leave_en_ns | pgood falling, alone or with run, to light falling |
| wake_skips | rising clk edges with run high, pgood low and decide low |
| off_decisions | rising clk edges with run low and decide high |
| clipped_phases | clock-high phases in which decide changed |
| energy_fj, energy_full_fj | vin energy a 50 MHz cycle in light mode and in full-rate mode, over four 80 ns periods |
| energy_decide_fj | the part of energy_fj that charges decide's load |
| shutdown_na | block supply current with run and pgood low and clk running, over two clock periods |

If no edge is skipped between edges 24 and 47, the mode never engaged. The bench then prints engage_decisions as the number of decisions in a row it saw there (24), which is a lower bound, and interval_ns as the longest time between decision edges in the light-mode section (20). The measures of light falling run only where light was high, since a failed measure voids the run. A scratch copy of the block with light's set input tied to vss (not committed) gave engage_decisions 24, interval_ns 20 and interval_min_ns 20 at tt, and no leave or light-mode energy figures.

The deck runs at a 50 ps step. The table below compares it with 20 ps on the final block, from `signoff sim signoff/railsc.toml lightload --corner CORNER --samples 0` with the step changed in a scratch copy of the deck for the 20 ps runs. energy_fj moves by at most 1.6% and every function figure is the same, so 50 ps is used. Clock feedthrough into the first stage dominates shutdown_na, which roughly doubles at 50 ps, so read it only as a bound.

| Figure | tt 20 ps | tt 50 ps | ss_cold 20 ps | ss_cold 50 ps | ff_hot 20 ps | ff_hot 50 ps |
|---|---|---|---|---|---|---|
| energy_fj | 33.98 | 34.27 | 29.28 | 29.19 | 40.33 | 40.99 |
| energy_full_fj | 40.41 | 40.63 | 34.59 | 34.58 | 47.71 | 48.16 |
| shutdown_na | 0.96 | 1.58 | 0.54 | 1.07 | 1.91 | 2.58 |
| engage, interval, next_decision, skips | same | same | same | same | same | same |
| cpu_s | 58.7 | 33.1 | 58.9 | 26.3 | 54.6 | 29.0 |

### Results

The figures below come from `signoff sim signoff/railsc.toml lightload --corner CORNER --samples 0`, with CORNER set to tt, ss_cold and ff_hot, on the schematic.

| Figure | tt | ss_cold | ff_hot | Required |
|---|---|---|---|---|
| engage_decisions | 8 | 8 | 8 | 8 |
| interval_ns (min and max) | 80 | 80 | 80 | 80 |
| next_decision_ns | 20 | 20 | 20 | 20 |
| leave_req_ns | 0.306 | 0.432 | 0.239 | under 1 |
| leave_pgood_ns | 0.390 | 0.536 | 0.301 | under 1 |
| leave_en_ns | 0.386 | 0.533 | 0.297 | under 1 |
| wake_skips, off_decisions, clipped_phases | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| energy_fj | 34.27 | 29.19 | 40.99 | at most 15 at tt |
| energy_decide_fj | 6.38 | 5.38 | 7.38 | |
| energy_full_fj | 40.63 | 34.58 | 48.16 | |
| shutdown_na | 1.58 | 1.07 | 2.58 | a few nA |
| cpu_s | 33.1 | 26.3 | 29.0 | |

The mode works at every corner, but the light-mode energy is still more than twice the 15 fJ a cycle booked for the divider and mode logic in the architecture's light-load budget. At 34 fJ the block draws 1.7 uW at 50 MHz instead of the 0.75 uW booked, which costs about 5 points of efficiency at 10 uA and 0.54 uA of the 2 uA no-load limit. A copy of the final tt run with each group of the block on its own current sense gave the split below (not part of the testbench).

| Part at tt, light mode | fJ a cycle |
|---|---|
| Bit 0, including count0's load of bit 1 clock gates and 1 fF of wire | 15.2 |
| Bit 1, including the loads of slot, count1 and first1 | 9.2 |
| decide gate (decide_b) | 2.7 |
| decide inverter with decide's load | 7.1 |
| Clear and latches | 0.0 |

Bit 0 toggles three nodes at 25 MHz, and count0 alone carries six gates and 1 fF of wire, so most of the remaining energy is there. Closing the gap would need a lower swing on the counter, which with vin as the only supply means an internal rail and a level shifter on decide. That has not been tried.

### Energy attempts

Each row below was run with `signoff sim signoff/railsc.toml lightload --corner CORNER --samples 0` on a scratch copy of the worktree holding that row's block, with the testbench above at 50 ps, except the first row, which is the previous note's figure from the previous testbench. Each row keeps the changes above it.

| Attempt | Change | energy_fj tt | energy_fj ss_cold | energy_fj ff_hot | energy_full_fj tt |
|---|---|---|---|---|---|
| 0 | Block of 3c6a743, previous testbench (10 fF on decide, 20 ps) | 45.1 | 38.9 | 53.1 | 42.7 |
| 1 | Block of 3c6a743, 3 fF on decide | 40.22 | 33.73 | 47.16 | 43.56 |
| 2 | Bit 2 replaced by the set-only latches, stack diffusions at 0.21 um, and the swapped ad and as of the PMOS stacks corrected | 35.97 | 30.40 | 42.42 | 41.29 |
| 3 | Clocked PMOS of bit 0 (XM0CP, XM0FP) at l=0.15 | 35.58 | 30.22 | 42.86 | 41.00 |
| 4 | No keeper on started, which took a PMOS gate off count1 | 35.25 | 29.94 | 42.24 | 39.55 |
| 5 | Latch inputs through pass devices gated by light_b, including light's slot input | 33.94 | not printed | 40.63 | 40.38 |
| 6 | XM1DP at l=0.15, less load on first1 | 33.80 | not printed | 40.51 | 40.35 |
| 7 | light takes slot directly | 34.27 | 29.19 | 40.99 | 40.63 |

In attempts 5 and 6 light rose at 645.4 ns at ss_cold, 10 ns after slot, because the pass device passed slot only to about 1 V. Every function figure still held, but light was low at the start of the light-mode energy window, so energy_fj was not printed.

The comparator was cut to 149 fJ after attempt 7, which also lightened decide's load, and with it the block of attempt 7 reads 32.89, 28.03 and 39.39 fJ at tt, ss_cold and ff_hot (energy_full_fj 40.62 at tt). Attempt 8 is measured against those figures, with the same command, and is the block as committed.

| Attempt | Change | energy_fj tt | energy_fj ss_cold | energy_fj ff_hot | energy_full_fj tt |
|---|---|---|---|---|---|
| 8 | XM0GP, XM1GP and XMD4P at l=0.15, less load on second0, slot and decide_b | 31.88 | 27.61 | 38.63 | 40.01 |

Every function figure of attempt 8 is the same as before at the three corners. Its shutdown_na rises from 2.58 to 14.85 nA at ff_hot, because the three PMOS leak with vin across them in shutdown.

### Where the energy sits

A scratch copy of bench lightload at tt, with each group of the attempt 8 block on its own zero-volt sense, gave the split below over the same light-mode window. The scratch decks are not part of the project.

| Part at tt, light mode | fJ a cycle |
|---|---|
| Bit 0, first stage (first0) | 2.8 |
| Bit 0, second stage (second0) | 4.3 |
| Bit 0, third stage (count0, which carries four clock gates of bit 1 and 1 fF of wire) | 7.6 |
| Bit 1 (first1, slot, count1) | 1.6, 4.7 and 2.7 |
| decide gate (decide_b) | 2.6 |
| decide inverter, of which 5.0 fJ charges decide's load | 5.6 |

Bit 0 alone spends about as much as the 15 fJ budget of the whole block. Each of its three nodes rises once every two clock cycles, as in any single-phase toggle stage, and count0 cannot shed the clock gates of bit 1. The charge of decide's load, the comparator's clock gate (two gates at l=0.6) and 3 fF of wire, is another 5 fJ. A divide-by-four at the full swing of vin therefore stays near 30 fJ with this decide load, whatever the sizing.

### Lower swing for the counter

A lower swing is the remaining way to cut the counter. A scratch copy of the block ran bit 0 and bit 1 from an ideal rail (not a circuit of the project), with the latches and the decide gate left on vin, and the rail's charge was booked at vin, as a source follower from vin would draw it.

| Transistors, rail | Counter on the rail, at vin (fJ) | Rest of the block from vin (fJ) | Function |
|---|---|---|---|
| tt, 1.8 V, 1.1 V | 14.27 | 14.31 | engage 8, interval 80 ns |
| tt, 1.8 V, 1.0 V | 12.82 | 23.34 | engage 8, interval 80 ns |
| ss, -20 C, 1.7 V, 1.1 V | 12.88 | 7.36 | engage 8, interval 80 ns |
| ss, -20 C, 1.7 V, 1.0 V | 11.60 | 8.51 | engage 8, interval 80 ns |
| ss, -20 C, 1.7 V, 0.85 V | 9.32 | 14.40 | engage_decisions 6 and no interval, so the divider fails |

The counter's own share falls from 23.7 to 14.3 fJ at 1.1 V, but the rest of the block rises from 8.2 to 14.3 fJ, because slot then reaches the PMOS of the decide gate 0.7 V short of vin and the gate draws current through it. A level shifter on slot is therefore needed, and a cross-coupled one draws contention current on each of its two edges every four cycles. A follower from vin gives about vin less one body-affected NMOS threshold, near 0.85 V with the ss transistors at -20 C and 1.7 V, where the counter no longer divides. The best case, a rail held at 1.1 V or more at every corner and a level shifter that costs no more than the present decide gate, is about 23 fJ at tt, which would leave efficiency_10u near 49%. It was not built.


### Problems found

**slot stopped at 1.2 V at ff_hot.** In the first version the first stage of each toggle stage had a single pull-up on its count output. When a stage toggled low, its first node rose at once and cut off the charge of the second node. slot, which carries the decide gate as well, stopped at 1.22 V at ff_hot, so the decide gate and bit 1's output stage drew 0.5 to 0.7 uA each through the rest of the clock-low phase. The fix puts a PMOS gated by the second node in series with each first-stage pull-up, so the first node can rise only after the second node has been discharged.

**The edge samples failed their own check.** A sample of run near 0 V can read slightly below zero, so a sentinel of -1 marked good samples as failed and the edge figures were not printed. The sentinels are now -9. Element assignment of a comparison (`let decided[index] = at_rise > half`) also stored the raw value, so the deck stores the sampled voltages and compares them where they are used.

**Long clock devices did not help.** Drawing bit 0's clocked stage-two devices at l=0.4 left the bit 0 energy unchanged (16.4 against 16.3 fJ), so the clock-edge crowbar current is small. Drawing the clocked PMOS devices of bit 0 at l=0.15 instead of 0.25 saved 0.4 fJ at tt.

## Comparator energy for light-load mode

In light-load mode almost every decision reads above, so the energy that vin supplies for such a decision sets the efficiency at 10 uA. The budget is 150 fJ at tt with the clock pins on the pad clock and decide on the run side of the clock gate. The comparator now draws 149.2 fJ for a decision 15 mV above its trip point, against 214.4 fJ for the landed design, with every length still 0.6 um.

### Energy figures of the comparator bench

The bench drives clk from the pad source through 100 ohm with 200 ps edges and ties decide to run. After the ramp that finds the trip point and the alternating steps, it holds inp for runs of like decisions and takes the mean vin energy of the last five decisions of each run. The first three decisions of a run are left out, so that the hold latch and the reference have settled.

| Figure | Decisions |
|---|---|
| energy_fj | ten alternating decisions, 5 mV each way of the trip point (unchanged, the model reads it) |
| energy_above_fj | eight decisions 15 mV above the trip point, which is where the rail sits on average at 10 uA and tt |
| energy_above_40mv_fj | six decisions 40 mV above |
| energy_below_fj | six decisions 20 mV below, each a request |
| energy_clock_fj | share of energy_above_fj drawn through the clock gate pull-ups and the eval and latch reset inverters |
| energy_tail_fj | share drawn through the recharge switches of ctail and ctailcheck |
| energy_logic_fj | share drawn through the output, request, force and hold gates and the check controls |
| energy_other_fj | the rest, printed only when it exceeds 2% of energy_above_fj |

Each share is the channel current of the group's PMOS whose source sits on vin, integrated over the same five whole periods. ngspice reports a kit MOS's id at whichever pin is its drain at the time, so the bench multiplies it by the sign of vds to get the current that leaves vin. Over whole periods the displacement currents cancel, and the shares add up to the vin charge within 0.1 fJ at every corner. The other PMOS reach vin only through their wells or have every pin on vin.

The integration and latch nodes have no share of their own. They are charged only from ctail, and ctail is refilled from vin only through its recharge switch, so their charge and the tail's are one charge. energy_tail_fj is therefore the energy of the integration nodes, the latch nodes and common together. Every new measure starts from a value that a valid result cannot take, and nothing is printed from it when it fails.

Note that the ten alternating decisions behind energy_fj are 5 mV decisions, as in the landed bench, not 20 mV ones.

### Where the energy went

In the landed design a decision 15 mV above drew 113 fJ through the clock path (47 fJ into reset, 44 fJ into eval, 23 fJ into latchreset), 92 fJ through the tail and 10 fJ through the output logic (aboveb toggles in every decision). The changes below remove the logic share, cut the clock share by about 30 fJ and the tail share by about 25 fJ.

| Part | Change | Reason |
|---|---|---|
| Clock gate | G1, G2 at 0.42 um, E2 and E3 at 0.42 um | the loads on reset and eval are smaller |
| Latch reset | E3 in a stack of two with the always-on E5 | releases the latch later, which holds the trip points with the lighter eval |
| Tail | ctail 7.5 x 7.5 um (about 120 fF), tail switch T2 at 1.4 um | less charge per decision, less gate on reset |
| Latch | PMOS 0.42 um with their wells on vin, NMOS 0.42 um | less load on dp and dn, and xp and xn stay about 0.15 V higher through the reset |
| Check switches | S1, S2 at 1.0 um | less load on xp and xn, and they set the check trip point with S3 |
| Forced request | eval reaches the force gate through a pass gate that is open only while check is high | eval sees two junctions instead of two gates in regulation decisions |
| Hold latch | dn sets aboveb low directly, above is an inverter of aboveb | a run of decisions above moves only dn |

### Attempts

Every row comes from `signoff sim signoff/railsc.toml comparator --corner CORNER --samples 0` with CORNER tt, ss_cold and ff_hot, on the schematic. The check column gives the regulation threshold less the check threshold, which must lie between 28 and 35 mV.

| Attempt | Change | energy_above_fj, tt | energy_fj, tt | Threshold tt / ss_cold / ff_hot (mV) | Check below regulation tt / ss_cold / ff_hot (mV) | tcheck_20mv_ns, ss_cold | tclk_req_20mv_ns, tt / ss_cold |
|---|---|---|---|---|---|---|---|
| 0 | landed design | 214.4 | 276.95 | 16.79 / 11.24 / 22.65 | 34.7 / 29.5 / 28.1 | 8.93 | 4.23 / 7.34 |
| 1 | sizes only: clock gate, eval inverter, tail switch 1.4 um, ctail 8 x 8 um, smaller latch with its PMOS wells on vin, S1 and S2 at 1.0 um | 172.5 | 234.30 | 16.02 / 12.04 / 20.99 | 35.6 / 34.9 / 34.3 | 8.40 | 4.47 / 7.47 |
| 2 | as 1, with the latch reset taken from reset and the force gate fed through a pass gate | 145.3 | 206.87 | 14.99 / 12.00 / 12.73 | 43.6 / 36.8 / no check flip | 8.69 | 4.90 / 7.60 |
| 3 | as 2, with the latch reset inverter back and its pull-down in a stack of two | 164.5 | 226.25 | 15.02 / 11.55 / 19.63 | 31.6 / 32.4 / 29.0 | 8.37 | 4.50 / 7.47 |
| 4 | as 3, latch PMOS at 0.42 um, hold latch set straight from dn | 152.3 | 228.08 | 4.33 / 4.64 / 2.18 | 23.4 / 26.0 / 13.0 | 8.27 | 4.49 / 6.92 |
| 5 | as 4, with dn's PMOS load moved to vin, the hold stack at 0.84 um and ctail 7.5 x 7.5 um | 149.2 | 216.47 | 15.49 / 11.04 / 20.52 | 34.2 / 31.9 / 30.5 | 8.47 | 4.83 / 7.63 |

Attempt 5 is the design. The sizes between the attempts were chosen from short decks of the comparator alone at tt and ss_cold, which gave the energy split and the 20 mV delays of each candidate.

#### Sizes alone stop near 170 fJ

Attempt 1 kept the topology and reached 172.5 fJ. Every further cut of ctail, T1 or T2 traded about 4 fJ for 0.4 ns of request delay at ss_cold, so 150 fJ would have cost about 2 ns there. The check also sat 35.6 mV under the regulation threshold at tt, over the 35 mV limit, because the narrower drain switches of attempt 1 were not yet balanced by the smaller tail. You can move the check trip point up with narrower check switches. S3 acts strongly: in a trial run of the bench, S3 at 3 um with S1 and S2 at 0.6 um moved it up by 6 to 11 mV.

#### The latch must be released after the tail switch

Attempt 2 drove the latch reset devices from reset and removed the eval to latchreset inverter, which saved about 19 fJ. The tail switch and the latch were then released together, so the latch decided on its own imbalance before the pair had integrated. The regulation threshold at ff_hot fell from 21 to 12.7 mV and the check search found no flip there. Attempt 3 restored the inverter and slowed its pull-down with a second, always-on NMOS in series. The pass-gate force gate alone had already moved ff_hot 2.8 mV lower by speeding eval, and the stack brought 1.4 mV of that back.

#### dn and dp must see the same load

Attempt 4 set the hold latch from dn directly. This removed the aboveb inverter, whose output toggled in every decision above, and saved 10 fJ. The trip point then fell to 2 to 5 mV at every corner, and at ff_hot a run of decisions above drew 87 fJ in the logic, which points to the hold latch flipping and setting again in each decision. The cause was the PMOS on dn. Its source sat on the floating node between it and the PMOS gated by above, so its gate capacitance was lower than that of Q2, whose source is on vin, and dn rose faster than dp. With the two PMOS swapped, so that H5's source is on vin as Q2's, the trip points came back to within 0.9 mV of attempt 3.

### Final design at the corners

| Figure | tt | ss_cold | ff_hot | Landed tt / ss_cold / ff_hot |
|---|---|---|---|---|
| threshold_mv | 15.49 | 11.04 | 20.52 | 16.79 / 11.24 / 22.65 |
| threshold_check_mv | -18.66 | -20.83 | -9.99 | -17.92 / -18.22 / -5.44 |
| tcheck_20mv_ns | 5.29 | 8.47 | 4.57 | 5.06 / 8.93 / 4.04 |
| tclk_req_20mv_ns | 4.83 | 7.63 | 4.30 | 4.23 / 7.34 / 3.43 |
| tdec_1mv_ns | not printed | not printed | 7.54 | 7.80 / not printed / 5.13 |
| energy_fj | 216.47 | 146.75 | 264.15 | 276.95 / 209.40 / 343.09 |
| energy_above_fj | 149.17 | 112.55 | 185.30 | 214.43 / 159.19 / 271.48 |
| energy_above_40mv_fj | 147.50 | 111.61 | 183.47 | 211.81 / 158.34 / 267.67 |
| energy_below_fj | 223.86 | 179.48 | 271.69 | 273.00 / 214.21 / 337.00 |
| energy_clock_fj | 82.39 | 71.65 | 94.64 | 113.16 / 97.46 / 131.31 |
| energy_tail_fj | 66.76 | 40.81 | 90.61 | 91.81 / 53.89 / 127.16 |
| energy_logic_fj | -0.02 | -0.01 | 0.01 | 9.55 / 7.94 / 13.01 |

The 1 mV decision below no longer finishes while clk is high at tt. Its request rises 11.0 ns after the rising edge, 1.0 ns after the falling edge, and the delayed latch reset holds it for 1.7 ns, so the clock generator still sees a whole pulse. The decision above takes 9.2 ns.

Over 8 mismatch samples at tt (`signoff sim -j 2 signoff/railsc.toml comparator --corner tt --samples 8`) the regulation threshold lies between 7.6 and 18.9 mV (sigma 3.55 mV) and the check threshold between -26.1 and -16.7 mV (sigma 3.03 mV). The landed design gave 15.8 to 25.6 mV (sigma 3.91 mV) and -19.9 to -9.5 mV (sigma 3.57 mV) with the same command. The device list changed, so each sample draws differently and only the spread compares. The mean output at 200 uA follows the threshold at about 505 mV plus the threshold, so the lowest sample puts it near 512 mV against the 470 mV limit of vout_mean_mismatch, and the valley about 495 mV, 20 mV over the 475 mV of wake_mismatch. Those two rows were not run.

`signoff sim signoff/railsc.toml comparator_noise --corner tt --samples 0` gives 366 uV against 296 uV for the landed design, because the integration window is shorter (1.06 ns against 1.30 ns) with less pair current (11.7 uA against 18.1 uA). Three sigma is 1.1 mV, within the 1.5 mV of the valley budget. The noise bench lists every device, so its device lists follow the new netlist.

### Whole circuit

In these decks decide is still tied to run, so they show that the comparator regulates and they show no light-load saving.

| Command | Figure | Value | Limit or landed |
|---|---|---|---|
| `signoff sim signoff/railsc.toml wake --corner ss_cold --samples 0 --at vdd=1.7 --at iload=400e-6 --at temp=-20` | pgood_us, pgood_vout_min_mv | 1.651, 487.3 | at most 2, at least 475 |
| same at temp=85 | pgood_us, pgood_vout_min_mv | 1.651, 492.7 | at most 2, at least 475 |
| `signoff sim signoff/railsc.toml wake --corner ff_hot --samples 0 --at vdd=1.7 --at iload=400e-6 --at temp=-20` | pgood_us, pgood_vout_min_mv | 1.651, 482.3 | at most 2, at least 475 |
| same at temp=85 | pgood_us, pgood_vout_min_mv | 1.651, 487.1 | at most 2, at least 475 |
| `signoff sim signoff/railsc.toml regulation --corner ff_hot --samples 0 --at vdd=1.9 --at iload=10e-6` | vout_mean_mv | 536.3 | under 560 |
| `signoff sim signoff/railsc.toml idle --corner tt --samples 0` | iin_ua | not measured | 5.88 |

The idle run gives no figure. With no load the stage does not toggle after 2.2 us, and the post script accepts a window without toggles only while vout is not falling. vout falls by 0.25 uV over the 20 clock periods, so the script stops, while the landed design's vout rose by 1.8 uV. The mean input current over those 20 clock periods, taken from the run's waves.txt with railsc.measure.average as the script does, is 4.10 uA, against 5.88 uA for the landed design read the same way. That value is not the row's figure.

## Light-load efficiency

At 10 uA the input splits between the stage, which delivers the output and goes through one whole toggle cycle in about 4 us, and the control, which runs whatever the load. The efficiency deck senses the supply of the stage, the clock generator, the comparator and the light-load block apart (bench efficiency, figures iin_stage_ua and so on). Every row below is `signoff sim signoff/railsc.toml efficiency --corner tt --samples 0 --at iload=10e-6` at 1.8 V with the stage extracted. Row 2 is the CI run on commit b4b5798, which the same command gave again on commit 53b6607 (cpu_s 447), and row 3 is the same command on the working tree of commit 2ff53a5, which the CI run on commit 5777606 gave again.

| Attempt | Circuit | efficiency_pct | iin_ua | Stage / clock generator / comparator / light-load block (uA) |
|---|---|---|---|---|
| before | no light-load block, decide tied to run, comparator as landed | 29.39 | 9.99 | 3.77 / 0.20 / 6.02 / 0 |
| 1 | light-load block as first drawn (45 fJ a cycle in its own bench with 10 fF on decide, 3 fF in the top level), comparator as landed | 41.45 | 7.12 | 3.79 / 0.21 / 2.04 / 1.08 |
| 2 | block's second pass (34 fJ), comparator at 149 fJ a decision above, stage switches redrawn | 46.57 | 6.27 | 3.74 / 0.19 / 1.41 / 0.94 |
| 3 | block of attempt 8 above (31.9 fJ), comparator unchanged | 46.75 | 6.25 | 3.74 / 0.19 / 1.41 / 0.91 |

efficiency_10u stays under its 50% by 3.3 points. The output takes 5.27 uW, the ideal 3:1 input 6.0 uW, and the control 4.5 uW of the 11.2 uW drawn. 50% allows 10.55 uW, so the input must fall by 0.39 uA. Each fJ a clock cycle of the light-load block is worth 0.028 uA, and each fJ of a comparator decision 0.0087 uA at 15.6 million decisions a second. With the comparator at 149 fJ the block would have to reach about 18 fJ, and with the block at 32 fJ the comparator would have to reach about 105 fJ.

### Third attempt

The third attempt took both paths.

- **Light-load block.** Attempt 8 above saves 1.0 fJ a cycle and gives 46.75% (row 3). The split under Where the energy sits shows why no sizing reaches 18 fJ, and the lower swing under Lower swing for the counter would reach about 23 fJ at best and fails at ss_cold with a follower rail.
- **Comparator.** Scratch copies of the comparator were run with `signoff sim signoff/railsc.toml comparator --corner CORNER --samples 0` at tt, ss_cold and ff_hot, each held to the trip points of the design within 1.5 mV, a check gap of 28 to 35 mV, tcheck_20mv_ns at most 8.6 ns and tclk_req_20mv_ns at most 8.0 ns at ss_cold. No candidate held them all, so the comparator is unchanged.

| Comparator candidate | energy_above_fj tt | Threshold tt / ss_cold / ff_hot (mV) | Check gap tt / ss_cold / ff_hot (mV) | Result |
|---|---|---|---|---|
| design | 149.17 | 15.49 / 11.04 / 20.52 | 34.15 / 31.87 / 30.51 | |
| R3 removed | 146.04 | 14.54 / 11.05 / 16.25 | 33.16 / 32.38 / 27.71 | ff_hot threshold 4.3 mV low, gap under 28 mV |
| E3 to E5 replaced by a poly resistor from reset to latchreset (l=30) | 136.56 | 16.05 / 11.06 / 19.56 | 37.71 / 36.97 / 33.19 | gap over 35 mV at tt and ss_cold |
| as above, l=20 | 135.37 | 13.60 / 10.56 / 13.81 | 41.23 / 38.97 / 35.35 | the latch released earlier, ff_hot threshold 6.7 mV low |
| l=30, S1 and S2 at 0.7 um | 136.46 | 16.05 / 11.56 / 19.56 | 36.27 / 35.53 / 30.25 | gap over 35 mV at tt and ss_cold |
| l=30, S1 and S2 at 0.7 um, S3 at 5.0 um | 136.42 | 16.05 / 11.06 / 19.56 | 35.27 / 34.18 / 28.28 | gap 0.27 mV over 35 mV at tt |
| l=33, S1 and S2 at 0.7 um, S3 at 5.7 um | 136.90 | 17.02 / 11.56 / 20.95 | 35.76 / 34.08 / 30.19 | tt threshold 1.53 mV high, gap over 35 mV at tt |

The resistor candidates used res_xhigh_po, which this design avoids, so even the closest of them would have had to move to res_high_po. Sizing alone was screened in a short deck of the comparator alone at tt and ss_cold. T1 at 0.42 um saves 7.4 fJ, but ctail then starts a decision 16 mV short at tt and 19 mV short at ss_cold. T2 at 1.0 um saves 3.3 fJ for 0.32 ns of request delay at ss_cold, and ctail at 7 x 7 um 4.2 fJ for 0.53 ns. Every sizing step costs 8 to 13 fJ per ns of request delay at ss_cold, where only 0.37 ns is left, so sizing reaches neither 10 fJ nor the 105 fJ that the row needs.

Three attempts are recorded, with 41.45%, 46.57% and 46.75%. With the counter at the full swing of vin, a 0.6 um comparator and the mode's eight full-rate decisions after each request, efficiency_10u is out of reach, and it stands in signoff/pending with its best figure.

The other light-load rows hold, with little margin, in the CI run on commit 5777606: 60.39% at 30 uA against 60%, 66.75% at 100 uA against 65%, 1.90 uA at no load against 2 uA, and 48.78% and 40.97% at 10 uA at ss_cold and ff_hot against 40%. At ff_hot the stage draws 4.60 uA against 3.74 uA at tt for the same output, because its switches and decoupling leak at 85 C.

## Model at light load

The model's control term used to book one decision at the energy of a 5 mV decision on every clock edge, 13.8 uW at tt, more than the whole circuit drew at no load. It now counts decisions a second from the toggle rate. After each toggle the comparator decides on every edge for the eight decisions that engage the mode, and then on one edge in four until the next request, so with a toggle every T seconds

    decisions a second = (8 + (T - 8 Tclk) / (4 Tclk)) / T,

or 50 million where T is under 8 Tclk. Every toggle costs one request at the comparator bench's energy_below_fj, every other decision energy_above_fj, and the light-load block draws its energy_fj a clock cycle in the mode and energy_full_fj at the full rate, for the share of time in each. The engage count and the divide ratio come from the light-load bench's engage_decisions and interval_ns, so a block whose mode never engages gives the model 50 million decisions a second. In the CI run on commit b4b5798 the model reads 47.46% at 10 uA and tt against 46.57% on the transistors (agreement 0.89 points), 15.6 million decisions a second with 8.3% of the time at the full rate. It does not hold the leakage of the stage at 85 C, so at ff_hot it reads 45.3% at 10 uA where the transistors give 40.4%. The agreement at 10 uA is a row at tt alone.

## Planted fault in the light-load block

The mode_stuck patch wires run, in place of light_b, to the gate that forms decide, so decide follows run and the comparator decides on every clock edge, as a designer could do by taking the adjacent net. The light-load bench then sees no skipped edge, prints engage_decisions 24 and interval_ns 20, and the model books 50 million decisions a second. In the CI run on commit b4b5798 row model_efficiency_10u read 33.02% against at least 40% with the patch, against 47.46% without it.

Once the light-load block was drawn, the whole circuit simulated its extracted layout, and a patch of the schematic alone no longer reached the model. The CI run on commit 5d91eff therefore reported mode_stuck as not caught (model_efficiency_10u stayed at 43.98%). The patch now makes the same slip in layout/railsc_lightload.tcl too, so the drawing still matches the patched schematic in LVS and the extracted block carries the fault, and the fault builds the layouts before it runs.

## Light-load benches and faults

- The load step's interval_ns first measured back from the decision before the step to the last rise of decide before it. At ss_cold in the CI run on commit b4b5798 the mode had engaged just before that decision, so the previous rise lay before the last request and interval_ns read 237.6 ns. It now runs forward from that decision's enable to the next one, and read 79.97 ns at ss_cold in the CI run on commit d2e3f73 with the same undershoot (47.42 mV).
- Adding decide to the comparator and the supply pins to the top level left the context of tests/faults/comparator_inputs_swapped.patch stale, so the patch no longer applied. It was regenerated against the new top level, and `patch --dry-run` now applies every patch under tests/faults.
- With no load the idle deck's window holds no toggle, and the measurement used to refuse any window in which vout fell at all. Whether vout rises or falls there by a fraction of a microvolt is numerical detail, so the row's verdict hung on a sign. It failed that way once before (0.25 uV under Whole circuit in Comparator energy for light-load mode), and again in the CI run on commit 2ff53a5, where vout fell by 0.018 uV over the 20 clock periods and idle_current and idle_current_light had no figure. The measurement now books the charge that the output capacitance loses at vin, with the 730 pF to vss and to vin that the efficiency deck's stored-energy correction uses, and refuses the window only where that booking exceeds 1% of the mean. For the record of 2ff53a5 it books 0.041 nA on a mean of 1.902 uA. Booking the charge at vin rather than through the 3:1 stage overstates it, so the figure errs high.
- A fault bench must print a figure, not stop. The light-load bench first printed no engage_decisions when the mode never engaged, which would have crashed the model bench under the mode_stuck fault. With no skipped edge it now prints the run of decisions it saw (24) and interval_ns 20.
