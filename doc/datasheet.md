# Railsc datasheet

Railsc converts a 1.7 to 1.9 V supply into a regulated 0.50 V rail for loads of 10 to 400 uA. It is a 3:1 Dickson switched-capacitor converter with two 100 pF MIM flying capacitors and about 590 pF of on-chip output decoupling. A clocked comparator decides on each rising clock edge whether the stage toggles, so the switching frequency follows the load, up to one toggle per 20 ns clock period (25 MHz full period). At light load a light-load mode lets the comparator decide on only one clock edge in four.

Every analog block is drawn. The whole-circuit figures below are simulated with the power stage, clock generator, light-load block and soft-start extracted from their layouts, and with the comparator as its schematic with estimated wire loads, because the drawn comparator misses its trip points at ss_cold. The efficiency over the whole load range comes from an output-impedance model whose parameters are simulated on those same netlists at each corner, and the model is checked against the transistors at 300 uA at every corner and at 10 uA at tt.

Unless a figure names another run, it comes from `signoff run` on the configurations in signoff/ inside `.ci/run` on a clean clone of commit b1e296b (2026-12-23, 8 cores). The run met every locked row. It missed four rows of the project's own, efficiency_10u (44.41% against 50%), efficiency_30u (57.94% against 60%), efficiency_10u_corners (37.87% at ff_hot against 40%) and idle_current_light (2.34 uA against 2 uA), which signoff/pending lists, and the stretch row efficiency_300u_stretch (68.80% against 70%). The curves are drawn by `make datasheet` (scripts/datasheet_plots.py) from the run folders of that run.

## Operation

After en rises, the sequencer synchronises it in three clock cycles and then raises run and ss_release. The reference ramp (100 kohm and 3 pF, a time constant of 0.36 us with the 10 kohm source at tt, from the Blocks table) lets the comparator pull vout up. After a 64-cycle count (1.28 us), ss_bypass shorts the ramp resistor.

From the sixteenth cycle after ss_bypass, one decision in four is a check decision. The sequencer raises check on the falling clock edge before it, and the comparator then switches extra input width onto its inn side, which lowers its threshold by 30 to 34 mV over the corners, to 18.7 mV under the reference at tt (bench comparator, schematic, as in the Blocks table). A check cycle always toggles the stage, so the rail loses no packet to it. pgood rises on the falling edge after the first check decision that finds vout above the check threshold, and from then on the sequencer's clock is stopped. en low clears the sequencer at once, holds both phases off and disconnects vref.

| Event | When |
|---|---|
| run and ss_release rise | third rising clock edge that the gated clock sees after en |
| ss_bypass rises | 64 cycles (1.28 us) later |
| first check decision | sixteenth rising edge after ss_bypass (0.32 us later) |
| pgood rises | falling edge after the first check decision that reads above, 1.65 us after en in bench wake at every corner |

The loop regulates at a threshold about 15 mV above the reference (15.5 mV at tt in bench comparator). The comparator samples 2 ns before each processor spike, near the top of the ripple, so the mean output sits 14 to 32 mV above 0.50 V at 200 uA. At light load each toggle is a charge-sharing step, which raises the mean. At 10 uA the rise of vout within 30 ns of a toggle is 10 to 25 mV at 1.7 V and 24 to 50 mV at 1.9 V over the corners, read from the vout_mean records of the CI run on commit 836af2d (extracted stage).

Once pgood is high, a light-load mode cuts the comparator's energy. After eight decisions in a row that request no toggle, the light-load block (railsc_lightload) lowers decide, the enable of the comparator's clock gate, in three clock periods out of four, so the comparator decides every 80 ns. The first decision that requests a toggle brings back a decision on every clock edge at once, and so do pgood and en falling. At 400 uA and 1.7 V a toggle comes every 66 ns on average, fewer than the eight decisions that engage the mode. At 10 uA and tt the comparator makes 15.6 million decisions a second, 8.3% of the time at the full rate (bench model). decide changes only while clk is low, so no clock-high phase is cut short, and the comparator's clock pins stay on clk. The clk pin draws the charge of 25 to 29 fF from the clock source on each rising edge, of which 20 fF is the estimated wire from the pad (clk_pin_ff of bench efficiency, over the corners and loads of the efficiency rows).

| Light-load mode at 1.8 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| decisions without a request before the mode engages | 8 | 8 | 8 |
| time between decisions in the mode (ns) | 80 | 80 | 80 |
| req, pgood or en falling to the mode off (ns) | 0.31 to 0.39 | 0.38 to 0.47 | 0.25 to 0.32 |
| energy of the block a 50 MHz cycle in the mode / at the full rate (fJ) | 31.9 / 40.0 | 31.2 / 38.8 | 33.9 / 42.1 |

The table comes from bench lightload at 1.8 V inside bench model, with the comparator's clock gate and 3 fF of wire as the load of decide.

![Wake at tt and ss_cold, 200 uA](railsc_wake.png)

The wake plot shows vout from bench wake at tt (1.8 V) and ss_cold (1.7 V) with a 200 uA processor load. The output first rises through the soft-start ramp in packets and then settles into regulation. pgood rises 1.65 us after en at both corners.

## Electrical characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Mean output (mV) | 200 uA processor load, 1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot) | 520.7 | | 532.4 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.7 V | | | | 470 to 560 |
| Mean output (mV) | 10 uA, 1.9 V | | | 537.3 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.7 V | | | | 470 to 560 |
| Mean output (mV) | 400 uA, 1.9 V | | | | 470 to 560 |
| Efficiency (%) | 300 uA, 1.8 V | 68.80 | 70.28 | 66.44 | at least 60, met; 70 stretch, missed |
| Efficiency (%) | 100 uA, 1.8 V | 65.10 | | | at least 65 (own row), met |
| Efficiency (%) | 30 uA, 1.8 V | 57.94 | | | at least 60 (own row), missed |
| Efficiency (%) | 10 uA, 1.8 V | 44.41 | | 37.87 | at least 50 at tt, missed, and 40 at ss_cold and ff_hot, missed at ff_hot (own rows) |
| Least efficiency, model (%) | 100 to 400 uA, 1.8 V, trip point at plus and minus 3 sigma | 64.0 | 66.2 | 61.3 | at least 50 |
| Wake time (us) | en to vout staying above 475 mV, 200 uA | | 1.332 | | at most 2 |
| Peak input current in wake (mA) | 200 uA | | | 3.48 | at most 5 (stretch) |
| Undershoot (mV) | 20 to 400 uA step, 2 ns edge, 10 ns after a decision of the light-load mode | 53.3 | | | at most 110 |
| Mean output after the step (mV) | 400 uA | | 508.1 | | 470 to 560 |
| en to pgood (us) | 400 uA, 1.7 V, at -20 C and 85 C | | 1.651 at -20 C | | at most 2 (own row) |
| Least vout after pgood (mV) | 400 uA, 1.7 V, at -20 C and 85 C | | | 483.0 at -20 C | at least 475 (own row) |
| Shutdown supply current (uA) | en low, clk running | | | 0.028 | at most 3 at ff_hot |
| Idle supply current (uA) | no load, light-load mode engaged | 2.34 | | | at most 10 at tt, met, and 2 with the mode engaged (own row), missed |
| clk pin capacitance (fF) | charge a rising edge over vdd, 20 fF of it estimated wire | | | | |

The corners are tt (1.8 V, 25 C), ss_cold (1.7 V, -20 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low), and a row's own supply or temperature replaces the corner's. The ss_cold column of the pgood rows is slow silicon with high passives at both temperatures, and likewise for the others. Every figure of the table comes from the CI run on commit b1e296b, the run of the Sign-off rows below. The figures kept from that run are each row's figure nearest its limit, with the corner and condition where it fell, and the model bench's figures at each corner, which give the efficiency at 300 uA at ss_cold and ff_hot. The other cells are empty, the clk pin row's among them. Over 8 mismatch samples at tt in the same run, the mean output at 200 uA nearest its limits is 524.2 mV (sample 6) and the longest wake time is 1.129 us (sample 2).

The efficiency is taken between two toggles into phase 1 at least 1.3 us apart, the second chosen where vout is nearest its starting value, with the input energy corrected for the energy stored at vout. With no load the stage stops toggling after the wake and vout rests above the threshold, so the idle current is the comparator's, the light-load block's and the leakage. The idle window (2.2 to 2.6 us) opens after the mode has engaged, and bench idle prints iin_light_ua only if the mode held through it. Before the light-load mode the idle current was 5.88 uA.

![20 to 400 uA load step](railsc_loadstep.png)

The load-step plot shows vout from bench loadstep at each corner, from 0.5 us before the step to 1.2 us after it. The bench waits for a decision of the light-load mode and puts the step 10 ns after it, so the next decision comes 80 ns after the last one (interval_ns 80.0 at every corner), and the first request follows the step by 74.7 to 79.4 ns.

## Efficiency over load

![Efficiency against load from the model, with the transistor points](railsc_efficiency.png)

The curves come from the model in railsc/model.py at 1.8 V. The diamonds are the transistor efficiency that bench model simulates beside it (300 uA at every corner and 10 uA at tt), and the squares are the efficiency rows' own runs (10, 30, 100 and 300 uA at tt, 10 uA at ss_cold and ff_hot). The model treats the stage as an ideal 3:1 source behind its output resistance Ro, the root-sum-square of the slow-switching limit kc/(Ctot f) and the fast-switching limit Rfsl. The switching frequency f is the one at which Ro carries the load from vin/3 down to the mean output, and the mean output is the comparator's trip point less half a processor spike's drop, plus half a toggle's step, less the droop during the loop delay. The losses are the drop across Ro split between its two limits (intrinsic charge sharing and conduction), the bottom-plate loss (Cb1 + Cb2) vout (vin/3) f, the gate energy times f, and the control. The control counts decisions a second from the toggle rate: after each toggle, eight decisions on every clock edge engage the light-load mode, and then one decision in four clock periods follows until the next request. Each toggle costs one request and every other decision one decision that reads above, at the comparator bench's energies, and the light-load block, the clock generator's energy times f and the sequencer's leakage are added.

Each parameter is simulated at the corner by the model bench (railsc/model_bench.py), on the same netlists as the whole-circuit benches: Ro at one toggle every 20 ns and every 200 ns gives kc and Rfsl, and the stage bench also gives C1, C2, Cb1, Cb2, the output capacitance, the gate energy and the driver delay. The comparator bench gives the trip point and the energies of a decision 15 mV above the trip point and of a request, the light-load bench the mode's engage count, its interval and its energy a cycle, the clock generator bench its energy a period with the stage's drivers as its load, and the sequencer leakage bench its leakage after pgood. The bench then runs the whole-circuit efficiency deck at 300 uA, and at tt also at 10 uA, with the same windows, and agreement is the difference of the two efficiencies.

| Figure at 1.8 V | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Least efficiency from 100 to 400 uA (%) | 64.0 | 66.2 | 61.3 | at least 50 (model_efficiency) |
| Efficiency at 300 uA, model (%) | 69.51 | 70.82 | 67.63 | |
| Efficiency at 300 uA, transistors (%) | 68.80 | 70.28 | 66.44 | |
| Agreement at 300 uA (pp) | 0.71 | 0.54 | 1.19 | at most 3 (model_agreement) |
| Mean output at 300 uA, model / transistors (mV) | 518.7 / 517.4 | 517.4 / 517.8 | 520.3 / 522.0 | |
| Switching frequency at 300 uA, model (MHz) | 7.18 | 6.40 | 8.28 | |
| Toggle step at 300 uA, model (mV) | 28.1 | 30.9 | 25.0 | |
| Efficiency at 10 uA, model (%) | 43.98 | 45.35 | 41.92 | at least 40 at tt (model_efficiency_10u) |
| Efficiency at 10 uA, transistors (%) | 44.41 | | | |
| Agreement at 10 uA (pp) | 0.44 | | | at most 3 (model_agreement_10u) |
| Decisions a second at 10 uA, model (millions) | 15.6 | 15.3 | 16.1 | |
| kc (4/9 for an ideal 3:1 Dickson) | 0.392 | 0.393 | 0.393 | |
| Rfsl (ohm) | 73.8 | 83.1 | 74.7 | |

The least efficiency from 100 to 400 uA is at 100 uA at every corner, where the gate and control energy weigh most against the output power. Below 100 uA the efficiency falls with the load, to 44% at 10 uA at tt. At 10 uA and tt, bench efficiency gives 5.1 uW of the 11.9 uW input to the control, 2.3 uW of it in the comparator and 2.5 uW in the light-load block, whose drawn divider and mode logic take 47.5 fJ a cycle, three times their 15 fJ budget. The model holds no leakage of the stage at 85 C, so at ff_hot it reads 41.9% at 10 uA where the transistors give 37.9%.

| Loss, 1.8 V, model (uW) | 300 uA tt | 300 uA ss_cold | 300 uA ff_hot | 10 uA tt |
|---|---|---|---|---|
| Intrinsic (charge sharing) | 22.6 | 22.5 | 22.0 | 0.72 |
| Conduction | 1.8 | 2.3 | 1.9 | 0.00 |
| Bottom plate | 3.8 | 3.4 | 4.3 | 0.14 |
| Gate | 16.4 | 14.1 | 20.0 | 0.60 |
| Control | 23.7 | 21.7 | 26.5 | 5.27 |

The trip point carries the comparator's untrimmed offset and its noise. The offset is the input pair's alone, 2.79 mV (one sigma) from the pair's gate area and the kit's pfet_01v8 threshold mismatch parameter (sw_mm_vth0_sky130_fd_pr__pfet_01v8, 5.856 mV um, in the kit's continuous model file models_global.spice). The noise is only an estimate. The comparator is not a linear circuit, so bench comparator_noise freezes it at its mid-integration bias and integrates the .noise output over 1/(2 Tint), which gives the order of the decision noise rather than its exact figure. The MOS devices make about 99% of it and the poly resistors about 1%. The efficiency curve's band is the trip point moved by 3 sigma of the two together either way.

## Sign-off rows

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| regulates_tt: mean output, 200 uA, tt | 470 to 560 mV | 520.7 mV | tt | four blocks extracted | met |
| regulates: mean output, 200 uA | 470 to 560 mV | 532.4 mV | ff_hot | four blocks extracted | met |
| vout_mean: 10 to 400 uA, 1.7 to 1.9 V | 470 to 560 mV | 537.3 mV | ff_hot, 10 uA, 1.9 V | four blocks extracted | met |
| efficiency_300u: 300 uA, 1.8 V, tt | at least 60% | 68.80% | tt | four blocks extracted | met |
| wake: 200 uA | at most 2 us | 1.332 us | ss_cold | four blocks extracted | met |
| undershoot: 20 to 400 uA step, 10 ns after a light-load decision | at most 110 mV | 53.3 mV | tt | four blocks extracted | met |
| shutdown_current: ff_hot | at most 3 uA | 0.028 uA | ff_hot | four blocks extracted, sequencer on kit cells | met |
| idle_current: tt, no load | at most 10 uA | 2.34 uA | tt | four blocks extracted, sequencer on kit cells | met |
| model_efficiency: 100 to 400 uA, 1.8 V | at least 50% | 61.3% | ff_hot | model, parameters from the same netlists | met |
| efficiency_300u_stretch (stretch) | at least 70% | 68.80% | tt | four blocks extracted | missed (stretch, gates nothing) |
| wake_peak_current (stretch) | at most 5 mA | 3.48 mA | ff_hot | four blocks extracted | met |
| loop_settles: mean after the step | 470 to 560 mV | 508.1 mV | ss_cold | four blocks extracted | met |
| vout_mean_mismatch: 8 samples, tt | 470 to 560 mV | 524.2 mV | tt, sample 6 | four blocks extracted | met |
| wake_mismatch: 8 samples, tt | at most 2 us | 1.129 us | tt, sample 2 | four blocks extracted | met |
| model_agreement: efficiency at 300 uA | at most 3 pp | 1.19 pp | ff_hot | model against the same netlists | met |
| sequencer_bench: failed checks | 0 | 0 |  | RTL in Verilator | met |
| sequencer_reset: unknown outputs | 0 | 0 |  | RTL in Icarus | met |
| flow_setup_slack | at least 0 ns | 0.171 ns | slow and fast | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.192 ns | slow and fast | routed sequencer | met |
| flow_violations | 0 | 0 |  | routed sequencer | met |
| pgood_in_regulation (own): en to pgood, 400 uA, 1.7 V, -20 and 85 C | at most 2 us | 1.651 us | ss_cold, -20 C | four blocks extracted | met |
| pgood_vout_min (own): least vout after pgood, 400 uA, 1.7 V, -20 and 85 C | at least 475 mV | 483.0 mV | ff, -20 C | four blocks extracted | met |
| dead_time_12 and dead_time_21 (own): dead time at the switch gates | 0.5 to 1.5 ns | 1.378 ns | ss_cold | clock generator and stage extracted | met |
| efficiency_10u (own): 10 uA, 1.8 V, tt | at least 50% | 44.41% | tt | four blocks extracted | missed, in signoff/pending |
| efficiency_30u (own): 30 uA, 1.8 V, tt | at least 60% | 57.94% | tt | four blocks extracted | missed, in signoff/pending |
| efficiency_100u (own): 100 uA, 1.8 V, tt | at least 65% | 65.10% | tt | four blocks extracted | met |
| efficiency_10u_corners (own): 10 uA, 1.8 V, ss_cold and ff_hot | at least 40% | 37.87% | ff_hot | four blocks extracted | missed, in signoff/pending |
| idle_current_light (own): no load, light-load mode engaged, tt | at most 2 uA | 2.34 uA | tt | four blocks extracted, sequencer on kit cells | missed, in signoff/pending |
| model_agreement_10u (own): efficiency at 10 uA, tt | at most 3 pp | 0.44 pp | tt | model against the same netlists | met |
| model_efficiency_10u (own): model at 10 uA, 1.8 V, tt | at least 40% | 43.98% | tt | model, parameters from the same netlists | met |
| light_engage and light_interval (own): decisions before the mode engages, time between decisions in it | 8; 79 to 81 ns | 8; 80 ns | every corner | four blocks extracted | met |
| full_rate_output (stage): open loop, one toggle every 20 ns, 400 uA, 1.7 V | at least 470 mV | 517.6 mV | ss_cold | extracted stage | met |

"Worst" is the figure nearest its limit over the corners, the `at` points and the mismatch samples that the row names. Four blocks extracted means that the whole-circuit bench simulates the power stage, clock generator, light-load block and soft-start extracted from their layouts (capacitance only) with the comparator as its schematic with estimated wire loads, which signoff labels "on the schematic" because the comparator's drawing is not simulated. The rows marked own are the project's, in signoff/railsc.toml, and full_rate_output is the drawn stage's row in signoff/railsc_stage.toml, whose run also requires zero DRC errors and an LVS match. The four own rows that are missed all lost their margin when the light-load block and the clock generator were drawn (doc/design_notes.md, Drawn blocks), and signoff/pending lists them with their figures. The stretch rows gate nothing.

## Sequencer

The sequencer's self-checking Verilator testbench (bench/seq/railsc_seq_tb.sv) wakes it with en rising in either clock phase, with above low at every check, with above high only between checks and with a random above, and it drops en from every state in both clock phases, restarts the wake during the ramp, gives en high and low pulses shorter than a clock period from shutdown, the ramp, the checks and after pgood, and ends with a random enable pattern from a fixed seed. It counts the register clock edges in shutdown and after pgood, which must be none. It found no failure. The Icarus reset test (bench/seq/railsc_seq_reset_tb.sv) checks every output for X or Z after power-up and after en falls in each state, and found none unknown.

The stock OpenROAD flow takes the sequencer through sky130_fd_sc_hd (scripts/flow.sh, flow/), timed at the slow and fast Liberty corners with a 5% derate, the 50 MHz clock on clk and the gated clock named in flow/railsc_seq.sdc. The routed sequencer has a worst setup slack of 0.171 ns and a worst hold slack of 0.192 ns over both corners, and no routing, DRC or antenna violation.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Budget of the architecture |
|---|---|---|---|---|---|
| Stage | open-loop mean output, one toggle every 20 ns, 400 uA, 1.7 V (mV) | 523.3 | 517.6 | 521.2 | at least 470 (row full_rate_output) |
| Stage | Ro at 25 MHz, 300 uA, corner supply (ohm) | 105.2 | 123.7 | 111.0 | at most 130 at ss_cold |
| Stage | gate energy of switches and drivers, 1.7 V (pJ per period) | 2.02 | 1.95 | 2.13 | at most 2 |
| Stage | Cb1, Cb2 as a share of C1 (%) | 0.80 | 0.72 | 0.90 | at most 1.2 |
| Stage | on-chip output capacitance (pF) | 590 | 601 | 579 | at least 500 |
| Clock generator | dead time at the switch gates (ns) | 0.99 to 1.00 | 1.37 to 1.38 | 0.77 | 0.5 to 1.5 (own rows) |
| Clock generator | energy a period with the stage's drivers as load, 1.8 V (pJ) | 1.59 | 1.58 | 1.62 | |
| Comparator | regulation threshold above inn (mV) | 15.5 | 11.0 | 20.5 | 15 by design |
| Comparator | check threshold relative to inn (mV) | -18.7 | -20.8 | -10.0 | about 30 under the regulation threshold |
| Comparator | energy of a decision 15 mV above the trip point (fJ) | 149 | 113 | 185 | at most 150 at tt |
| Comparator | energy of a request, 20 mV below (fJ) | 224 | 179 | 272 | |
| Comparator | energy a decision, alternating 5 mV decisions (fJ) | 216 | 147 | 264 | at most 250 at tt |
| Comparator | clock to request, 20 mV overdrive (ns) | 4.8 | 7.6 | 4.3 | at most 1.5 at ss_cold |
| Comparator | clock to above, 20 mV over the check threshold (ns) | 5.3 | 8.5 | 4.6 | within the 10 ns clock-high phase |
| Comparator | input-referred noise, .noise estimate at 1.8 V (uV rms) | 366 | 295 | 454 | |
| Comparator | untrimmed offset of the pair, one sigma (mV) | 2.79 | 2.79 | 2.79 | |
| Light-load block | energy a 50 MHz cycle in the mode (fJ) | 47.5 | 41.5 | 56.6 | at most 15 at tt |
| Soft-start | ramp time constant (us) | 0.375 | 0.449 | 0.307 | 0.25 to 0.5 (own row) |
| Sequencer | leakage after pgood on kit cells, 1.8 V (nA) | 3.5 | 2.4 | 9.9 | |

The stage's full_rate_output, gate energy and Cb figures come from `signoff run signoff/railsc_stage.toml` on the extracted stage at 1.7 V and 400 uA, and its Ro from `signoff sim signoff/railsc.toml stage --corner CORNER --samples 0` at the corner's supply, on the redrawn switches (commit 7855f71). The dead times and the light-load block's energy come from the rows of `signoff run signoff/railsc.toml` in the CI run on commit b1e296b at the corner's supply, with the clock generator and the light-load block extracted, and the output capacitance, clock generator energy and noise from the model bench of that run at 1.8 V. The soft-start's time constant comes from `signoff run signoff/railsc_softstart.toml` in the same CI run, on the extracted soft-start. The comparator figures come from `signoff sim signoff/railsc.toml comparator --corner CORNER --samples 0` at the corner's supply on the schematic of commit b4b5798, whose circuit has not changed since, and the drawn comparator's figures are in doc/design_notes.md (Drawn blocks). The sequencer leakage comes from the CI run on commit 9644790, and that circuit has not changed since. Over 8 mismatch samples at tt (`--samples 8`, commit b4b5798), the regulation threshold lies between 7.6 and 18.9 mV above inn (sigma 3.55 mV) and the check threshold between -26.1 and -16.7 mV (sigma 3.03 mV). The comparator misses its speed budget, the light-load block its energy budget and the drawn stage its gate-energy budget at tt and ff_hot, as doc/design_notes.md records and signoff/pending lists. The loop still regulates at every corner, because an undecided cycle counts as no toggle and the next decision sees more overdrive.

The block benches were also run at the crossings of the ranges (slow and cold, fast and hot at low supply, and passives against transistors). doc/crossings.md gives every figure with its command.

## Layout

![Drawn power stage](railsc_stage_layout.png)

C1 and C2 are the two 5 x 11 arrays of 30 x 30 um MIM units on the left, each column strapped straight down to its switch. The decoupling MIM (vout to vss) is the 6 x 12 array on the right, over the PMOS decoupling gates (vout to vin). The switches and their driver chains lie in one strip along the lower edge, each group in its own tap ring, with S3 in a p-well inside deep n-well. The ports p1, p2, vout, vin and vss are labelled on the metal 4 rails at the bottom.

![Drawn comparator](railsc_comparator_layout.png)

The comparator (63.9 x 19.1 um) has ctailcheck and ctail on the left. The input pair is one ABBA row of ten 3.2 um fingers with a short row for the 1.1 um fingers, in its own well on common, with the check fingers and halves of their source switch in an xsource well on each side and the parked dummies in the vin well on the right. The latch and the logic lie in the lower rows. The drawing has zero DRC errors and matches its schematic in LVS, but its wiring moves the trip points at ss_cold, so the whole-circuit figures of this datasheet simulate the comparator's schematic with estimated wire loads (doc/design_notes.md, Drawn blocks).

| Clock generator | Light-load block | Soft-start |
|---|---|---|
| ![Drawn clock generator](railsc_clkgen_layout.png) | ![Drawn light-load block](railsc_lightload_layout.png) | ![Drawn soft-start](railsc_softstart_layout.png) |

The clock generator (27.1 x 11.8 um) has its two phase paths in two rows mirrored about a shared vss rail. The light-load block (32.7 x 8.5 um) has bits 0 and 1 of the divider on the left, drawn with shared n and p gates, then the pass devices, the decision gate and the latches. The soft-start (42.5 x 39.9 um) lies under its 3 pF MIM, with the six res_high_po segments (the outer two tied off as dummies) and the switches beside the resistor's ends. `make layout` draws every block from layout/, and `make layout-png` writes these pictures. Every drawn block has zero DRC errors and matches its schematic in LVS in its own configuration.

## Limits of use

- en must be low while vin rises. The sequencer is reset only by en low, so with en high through the supply ramp it can power up with pgood high and the stage stopped, a state that only en low clears.
- The clock must keep running while en is high. pgood stays high if the clock stops, but the rail then collapses under load, because no decision is made.
- The reference is expected through a source impedance of about 10 kohm. A much higher impedance slows the ramp and lets the check decisions kick the reference further (inn falls by up to 19.6 mV at ff_hot when a check starts, with the 100 kohm and 3 pF reference of bench comparator, schematic, on commit ed46fb7, before the comparator's energy was cut, and not measured since).
- At light load the first check after the wake adds one packet, a step as large as those under Operation (up to about 50 mV at 1.9 V), which the load then discharges.
