# Railsc datasheet

Railsc converts a 1.7 to 1.9 V supply into a regulated 0.50 V rail for loads of 10 to 400 uA. It is a 3:1 Dickson switched-capacitor converter with two 100 pF MIM flying capacitors and about 560 pF of on-chip output decoupling. A clocked comparator decides on each rising clock edge whether the stage toggles, so the switching frequency follows the load, up to one toggle per 20 ns clock period (25 MHz full period).

The power stage is drawn (569.2 x 458.0 um) and every whole-circuit figure below is simulated with the stage extracted from its layout. The comparator, clock generator and soft-start are schematics with estimated wire loads. The efficiency over the whole load range comes from an output-impedance model whose parameters are simulated on those same netlists at each corner, and the model is checked against the transistors at 300 uA.

Unless a figure names another run, it comes from `signoff run` on signoff/railsc.toml and signoff/railsc_stage.toml inside `.ci/run` on a clean clone of commit 9644790 (2026-12-22, 8 cores), and the CI run on commit 8a60dc0 printed the same figures. Both runs met every row except the stretch row efficiency_300u_stretch, which gates nothing. The curves are drawn by `make datasheet` (scripts/datasheet_plots.py) from the run folders of that CI run.

## Operation

After en rises, the sequencer synchronises it in three clock cycles and then raises run and ss_release. The reference ramp (100 kohm and 3 pF, a time constant of 0.36 us with the 10 kohm source at tt, from the Blocks table) lets the comparator pull vout up. After a 64-cycle count (1.28 us), ss_bypass shorts the ramp resistor.

From the sixteenth cycle after ss_bypass, one decision in four is a check decision. The sequencer raises check on the falling clock edge before it, and the comparator then switches extra input width onto its inn side, which lowers its threshold by 28 to 35 mV over the corners, to 17.9 mV under the reference at tt (bench comparator, schematic, on commit 393f951, as in the Blocks table). A check cycle always toggles the stage, so the rail loses no packet to it. pgood rises on the falling edge after the first check decision that finds vout above the check threshold, and from then on the sequencer's clock is stopped. en low clears the sequencer at once, holds both phases off and disconnects vref.

| Event | When |
|---|---|
| run and ss_release rise | third rising clock edge that the gated clock sees after en |
| ss_bypass rises | 64 cycles (1.28 us) later |
| first check decision | sixteenth rising edge after ss_bypass (0.32 us later) |
| pgood rises | falling edge after the first check decision that reads above, 1.65 us after en in bench wake at every corner |

The loop regulates at a threshold about 15 mV above the reference (16.8 mV at tt in bench comparator). The comparator samples 2 ns before each processor spike, near the top of the ripple, so the mean output sits 14 to 33 mV above 0.50 V at 200 uA. At light load each toggle is a charge-sharing step, which raises the mean. At 10 uA the rise of vout within 30 ns of a toggle is 10 to 25 mV at 1.7 V and 24 to 50 mV at 1.9 V over the corners, read from the vout_mean records of the CI run on commit 836af2d (extracted stage).

![Wake at tt and ss_cold, 200 uA](railsc_wake.png)

The wake plot shows vout from bench wake at tt (1.8 V) and ss_cold (1.7 V) with a 200 uA processor load. The output first rises through the soft-start ramp in packets and then settles into regulation. pgood rises 1.65 us after en at both corners.

## Electrical characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Mean output (mV) | 200 uA processor load, 1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot) | 521.5 | 514.1 | 533.5 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.7 V | 522.5 | 520.5 | 525.5 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.9 V | 535.2 | 533.5 | 537.3 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.7 V | 505.9 | 502.7 | 506.9 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.9 V | 522.2 | 520.5 | 531.3 | 470 to 560 |
| Efficiency (%) | 300 uA, 1.8 V | 69.3 | | | at least 60 (70 stretch) |
| Least efficiency, model (%) | 100 to 400 uA, 1.8 V, trip point at plus and minus 3 sigma | 62.0 | 63.5 | 59.9 | at least 50 |
| Wake time (us) | en to vout staying above 475 mV, 200 uA | 1.047 | 1.291 | 0.885 | at most 2 |
| Peak input current in wake (mA) | 200 uA | 2.95 | 2.54 | 3.08 | at most 5 (stretch) |
| Undershoot (mV) | 20 to 400 uA step, 2 ns edge | 23.7 | 32.5 | 29.3 | at most 110 |
| Mean output after the step (mV) | 400 uA | 517.5 | 507.4 | 529.0 | 470 to 560 |
| en to pgood (us) | 400 uA, 1.7 V, at -20 C and 85 C | 1.651 | 1.651 | 1.651 | at most 2 (own row) |
| Least vout after pgood (mV) | 400 uA, 1.7 V, -20 C / 85 C | 485.7 / 489.9 | 487.2 / 492.2 | 482.3 / 490.6 | at least 475 (own row) |
| Shutdown supply current (uA) | en low, clk running | | | 0.015 | at most 3 at ff_hot |
| Idle supply current (uA) | no load, after pgood | 5.88 | | | at most 10 at tt |

The corners are tt (1.8 V, 25 C), ss_cold (1.7 V, -20 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low), and a row's own supply or temperature replaces the corner's. The ss_cold column of the pgood rows is slow silicon with high passives at both temperatures, and likewise for the others. Over 8 mismatch samples at tt, the mean output at 200 uA lies between 517.7 and 524.4 mV and the wake time between 1.031 and 1.071 us.

The efficiency is taken between two toggles into phase 1 at least 1.3 us apart, the second chosen where vout is nearest its starting value, with the input energy corrected for the energy stored at vout. With no load the stage stops toggling after the wake and vout rests about 20 mV above the threshold, so the idle current is the comparator's and the leakage. The idle figure is 5.88 uA since the idle deck moved to Gear integration (5.86 uA with the trapezoidal rule on commit a09c70e).

![20 to 400 uA load step](railsc_loadstep.png)

The load-step plot shows vout from bench loadstep at each corner, from 0.5 us before the step to 1.2 us after it.

## Efficiency over load

![Efficiency against load from the model, with the transistor points](railsc_efficiency.png)

The curve comes from the model in railsc/model.py at 1.8 V, with the transistor efficiency at 300 uA from bench efficiency marked on it. The model treats the stage as an ideal 3:1 source behind its output resistance Ro, the root-sum-square of the slow-switching limit kc/(Ctot f) and the fast-switching limit Rfsl. The switching frequency f is the one at which Ro carries the load from vin/3 down to the mean output, and the mean output is the comparator's trip point less half a processor spike's drop, plus half a toggle's step, less the droop during the loop delay. The losses are the drop across Ro split between its two limits (intrinsic charge sharing and conduction), the bottom-plate loss (Cb1 + Cb2) vout (vin/3) f, the gate energy times f, and the control: one comparator decision every 20 ns, the clock generator's energy times f and the sequencer's leakage.

Each parameter is simulated at the corner by the model bench (railsc/model_bench.py), on the same netlists as the whole-circuit benches: Ro at one toggle every 20 ns and every 200 ns gives kc and Rfsl, and the stage bench also gives C1, C2, Cb1, Cb2, the output capacitance, the gate energy and the driver delay. The comparator bench gives the trip point and the energy of a decision, the clock generator bench its energy a period with the stage's drivers as its load, and the sequencer leakage bench its leakage after pgood. The bench then runs the whole-circuit efficiency deck at 300 uA with the same window, and agreement is the difference of the two efficiencies.

| Figure at 1.8 V | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Least efficiency from 100 to 400 uA (%) | 62.0 | 63.5 | 59.9 | at least 50 (model_efficiency) |
| Efficiency at 300 uA, model (%) | 69.34 | 70.68 | 67.49 | |
| Efficiency at 300 uA, transistors (%) | 69.35 | 70.99 | 67.08 | |
| Agreement at 300 uA (pp) | 0.01 | 0.31 | 0.41 | at most 3 (model_agreement) |
| Mean output at 300 uA, model / transistors (mV) | 519.9 / 518.9 | 517.7 / 518.1 | 522.8 / 522.8 | |
| Switching frequency at 300 uA, model (MHz) | 7.31 | 6.44 | 8.56 | |
| Toggle step at 300 uA, model (mV) | 27.6 | 30.7 | 24.1 | |
| kc (4/9 for an ideal 3:1 Dickson) | 0.392 | 0.392 | 0.393 | |
| Rfsl (ohm) | 75.9 | 85.3 | 73.3 | |

The least efficiency is at 100 uA at every corner, where the gate and control energy weigh most against the output power. Below 100 uA the efficiency falls with the load, to 25% at 10 uA (tt), because the comparator's 13.8 uW is spent whatever the load.

| Loss at 300 uA, 1.8 V, model (uW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Intrinsic (charge sharing) | 22.1 | 22.3 | 21.3 |
| Conduction | 1.9 | 2.4 | 1.9 |
| Bottom plate | 3.8 | 3.4 | 4.5 |
| Gate | 17.5 | 14.8 | 21.4 |
| Control | 23.6 | 21.6 | 26.5 |

The trip point carries the comparator's untrimmed offset and its noise. The offset is the input pair's alone, 2.79 mV (one sigma) from the pair's gate area and the kit's pfet_01v8 threshold mismatch parameter (sw_mm_vth0_sky130_fd_pr__pfet_01v8, 5.856 mV um, in the kit's continuous model file models_global.spice). The noise is only an estimate. The comparator is not a linear circuit, so bench comparator_noise freezes it at its mid-integration bias and integrates the .noise output over 1/(2 Tint), which gives the order of the decision noise rather than its exact figure. The MOS devices make about 99% of it and the poly resistors about 1%. The efficiency curve's band is the trip point moved by 3 sigma of the two together either way.

## Sign-off rows

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| regulates_tt: mean output, 200 uA, tt | 470 to 560 mV | 521.5 mV | tt | extracted stage | met |
| regulates: mean output, 200 uA | 470 to 560 mV | 533.5 mV | ff_hot | extracted stage | met |
| vout_mean: 10 to 400 uA, 1.7 to 1.9 V | 470 to 560 mV | 537.3 mV | ff_hot, 10 uA, 1.9 V | extracted stage | met |
| efficiency_300u: 300 uA, 1.8 V, tt | at least 60% | 69.3% | tt | extracted stage | met |
| wake: 200 uA | at most 2 us | 1.29 us | ss_cold | extracted stage | met |
| undershoot: 20 to 400 uA step | at most 110 mV | 32.5 mV | ss_cold | extracted stage | met |
| shutdown_current: ff_hot | at most 3 uA | 0.015 uA | ff_hot | extracted stage, sequencer on kit cells | met |
| idle_current: tt, no load | at most 10 uA | 5.88 uA | tt | extracted stage, sequencer on kit cells | met |
| model_efficiency: 100 to 400 uA, 1.8 V | at least 50% | 59.9% | ff_hot | model, parameters from the extracted stage | met |
| efficiency_300u_stretch (stretch) | at least 70% | 69.3% | tt | extracted stage | missed, gates nothing |
| wake_peak_current (stretch) | at most 5 mA | 3.08 mA | ff_hot | extracted stage | met |
| loop_settles: mean after the step | 470 to 560 mV | 507.4 mV | ss_cold | extracted stage | met |
| vout_mean_mismatch: 8 samples, tt | 470 to 560 mV | 524.4 mV | tt, sample 8 | extracted stage | met |
| wake_mismatch: 8 samples, tt | at most 2 us | 1.071 us | tt, sample 3 | extracted stage | met |
| model_agreement: efficiency at 300 uA | at most 3 pp | 0.41 pp | ff_hot | model against extracted stage | met |
| sequencer_bench: failed checks | 0 | 0 | | RTL in Verilator | met |
| sequencer_reset: unknown outputs | 0 | 0 | | RTL in Icarus | met |
| flow_setup_slack | at least 0 ns | 0.171 ns | slow and fast | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.192 ns | slow and fast | routed sequencer | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| pgood_in_regulation (own): en to pgood, 400 uA, 1.7 V, -20 and 85 C | at most 2 us | 1.651 us | every corner | extracted stage | met |
| pgood_vout_min (own): least vout after pgood, 400 uA, 1.7 V, -20 and 85 C | at least 475 mV | 482.3 mV | ff, -20 C | extracted stage | met |
| dead_time_12 and dead_time_21 (own): dead time at the switch gates | 0.5 to 1.5 ns | 1.328 ns | ss_cold | extracted stage | met |
| full_rate_output (stage): open loop, one toggle every 20 ns, 400 uA, 1.7 V | at least 470 mV | 517.1 mV | ss_cold | extracted stage | met |

"Worst" is the figure nearest its limit over the corners, the `at` points and the mismatch samples that the row names. Extracted stage means that the whole-circuit bench simulates the power stage extracted from its layout (capacitance only) with the other analog blocks as schematics, which signoff labels "on the schematic" because not every block is drawn. The rows marked own are the project's, in signoff/railsc.toml, and full_rate_output is the drawn stage's row in signoff/railsc_stage.toml, whose run also requires zero DRC errors and an LVS match. The only row missed is the stretch row, which gates nothing.

## Sequencer

The sequencer's self-checking Verilator testbench (bench/seq/railsc_seq_tb.sv) wakes it with en rising in either clock phase, with above low at every check, with above high only between checks and with a random above, and it drops en from every state in both clock phases, restarts the wake during the ramp, gives en high and low pulses shorter than a clock period from shutdown, the ramp, the checks and after pgood, and ends with a random enable pattern from a fixed seed. It counts the register clock edges in shutdown and after pgood, which must be none. It found no failure. The Icarus reset test (bench/seq/railsc_seq_reset_tb.sv) checks every output for X or Z after power-up and after en falls in each state, and found none unknown.

The stock OpenROAD flow takes the sequencer through sky130_fd_sc_hd (scripts/flow.sh, flow/), timed at the slow and fast Liberty corners with a 5% derate, the 50 MHz clock on clk and the gated clock named in flow/railsc_seq.sdc. The routed sequencer has a worst setup slack of 0.171 ns and a worst hold slack of 0.192 ns over both corners, and no routing, DRC or antenna violation.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Budget of the architecture |
|---|---|---|---|---|---|
| Stage | open-loop mean output, one toggle every 20 ns, 400 uA, 1.7 V (mV) | 522.6 | 517.1 | 521.6 | at least 470 (row full_rate_output) |
| Stage | Ro at 25 MHz, 400 uA, 1.7 V (ohm) | 110 | 124 | 113 | at most 130 at ss_cold |
| Stage | gate energy of switches and drivers, 1.7 V (pJ per period) | 2.10 | 2.03 | 2.21 | at most 2 |
| Stage | Cb1, Cb2 as a share of C1 (%) | 0.80 | 0.72 | 0.90 | at most 1.2 |
| Stage | on-chip output capacitance (pF) | 565 | 565 | 562 | at least 500 |
| Clock generator | dead time at the switch gates (ns) | 0.98 to 0.99 | 1.31 to 1.33 | 0.78 | 0.5 to 1.5 (own rows) |
| Clock generator and stage | driver skew (ns) | 0.11 | 0.15 | 0.09 | at most half the dead time |
| Clock generator | energy a period with the stage's drivers as load (pJ) | 1.34 | 1.17 | 1.52 | |
| Comparator | regulation threshold above inn (mV) | 16.8 | 11.2 | 22.7 | 15 by design |
| Comparator | check threshold relative to inn (mV) | -17.9 | -18.2 | -5.4 | about 30 under the regulation threshold |
| Comparator | energy per decision (fJ) | 277 | 209 | 343 | at most 250 at tt |
| Comparator | clock to request, 20 mV overdrive (ns) | 4.2 | 7.3 | 3.4 | at most 1.5 at ss_cold |
| Comparator | clock to above, 20 mV over the check threshold (ns) | 5.1 | 8.9 | 4.0 | within the 10 ns clock-high phase |
| Soft-start | ramp time constant (us) | 0.36 | 0.43 | 0.29 | about 0.33 |
| Comparator | input-referred noise, .noise estimate at 1.8 V (uV rms) | 296 | 244 | 358 | |
| Comparator | untrimmed offset of the pair, one sigma (mV) | 2.79 | 2.79 | 2.79 | |
| Sequencer | leakage after pgood on kit cells, 1.8 V (nA) | 3.5 | 2.4 | 9.9 | |

The stage figures come from `signoff run signoff/railsc_stage.toml`, on the extracted stage at 1.7 V and 400 uA, and the clock generator's from `signoff run signoff/railsc.toml`, each in the CI run on commit 9644790. The noise, offset and sequencer leakage are the model bench's, from the same run at 1.8 V. The comparator and soft-start figures come from `signoff sim signoff/railsc.toml BENCH --corner CORNER --samples 0` on commit 393f951, schematics with estimated wire loads loading the extracted stage, and the circuits have not changed since. Over 8 mismatch samples at tt (`--samples 8`, same commit), the regulation threshold lies between 15.8 and 25.6 mV above inn (sigma 3.9 mV) and the check threshold between -19.9 and -9.5 mV (sigma 3.6 mV). The comparator misses its energy and speed budgets and the drawn stage its gate-energy budget, as doc/design_notes.md records and signoff/pending lists. The loop still regulates at every corner, because an undecided cycle counts as no toggle and the next decision sees more overdrive.

The block benches were also run at the crossings of the ranges (slow and cold, fast and hot at low supply, and passives against transistors). doc/crossings.md gives every figure with its command.

## Layout

![Drawn power stage](railsc_stage_layout.png)

C1 and C2 are the two 5 x 11 arrays of 30 x 30 um MIM units on the left, each column strapped straight down to its switch. The decoupling MIM (vout to vss) is the 6 x 12 array on the right, over the PMOS decoupling gates (vout to vin). The switches and their driver chains lie in one strip along the lower edge, each group in its own tap ring, with S3 in a p-well inside deep n-well. The ports p1, p2, vout, vin and vss are labelled on the metal 4 rails at the bottom. `make layout` draws build/layout/railsc_stage.gds from layout/railsc_stage.tcl, and `make layout-png` writes this picture. The layout has zero DRC errors and matches its schematic in LVS.

## Limits of use

- The clock must keep running while en is high. pgood stays high if the clock stops, but the rail then collapses under load, because no decision is made.
- The reference is expected through a source impedance of about 10 kohm. A much higher impedance slows the ramp and lets the check decisions kick the reference further (inn falls by up to 19.6 mV at ff_hot when a check starts, with the 100 kohm and 3 pF reference of bench comparator, schematic, on commit ed46fb7, whose comparator differs from today's only in a comment).
- At light load the first check after the wake adds one packet, a step as large as those under Operation (up to about 50 mV at 1.9 V), which the load then discharges.
