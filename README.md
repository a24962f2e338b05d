# Railsc

Railsc is a hard macro for SKY130: a fully integrated 3:1 Dickson switched-capacitor step-down converter that brings a 0.50 V rail into regulation within 2 us of enable, from a 1.7 to 1.9 V supply, for an always-on accelerator tile. Its control is hysteretic. A clocked comparator compares vout with a soft-started copy of the reference on every rising edge of the 50 MHz clock, and when vout is below the threshold its request toggles the power stage into its other phase, so the switching frequency follows the load. pgood rises when a check decision, taken at a threshold about 30 mV lower, finds the rail above it. Once pgood is high and eight decisions in a row have requested nothing, a light-load mode lets the comparator decide on only one clock edge in four, which cuts its energy at light load, and the first request brings back a decision on every edge.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and each is drawn by its own Magic Tcl script from the kit's device generators. The whole-circuit benches simulate the stage, clock generator, light-load block and soft-start extracted from their layouts, and the comparator from its schematic with estimated wire loads, because the drawn comparator misses its trip points at ss_cold. The sequencer is synthesisable SystemVerilog. It runs inside the whole-circuit transients through d_cosim and Verilator, and the shutdown and idle benches simulate its Yosys netlist on the kit's transistor-level cells. A self-checking Verilator testbench and an Icarus reset test check it, and one script takes it through the stock OpenROAD flow on sky130_fd_sc_hd. A Python output-impedance model, fed by block simulations at each corner, gives the efficiency over the load range and is compared with the transistors at 300 uA.

## Block diagram

```
                 vref                                                                  vin
                  |                                                                     |
          +-------v--------+   ref   +-------------------+   req   +-------------+ p1, p2 +-v----------------+
          |railsc_softstart|-------->| railsc_comparator |-------->|railsc_clkgen|------->| railsc_stage     |--+--> vout
          +---^--------^---+         | StrongARM, latch  |<--+     | toggle,     |        | S1..S7, drivers, |  |
   ss_release |        | ss_bypass   +-^-^--------+------+   |     | non-overlap |        | C1, C2, decap    |  |
              |        |    check, run | |  above |   vout   |     +------^------+        +------------------+  |
          +---+--------+---------------+-+--------v----+      +-----------|--------------------------------------+
en ------>| railsc_seq (SystemVerilog, clock gated by en)|--- run ---------+
clk ----->|                                              |---> pgood
          +----------------------------------------------+
                    railsc_lightload (clk, run, pgood, req) drives decide, the comparator's clock enable
```

| Block | File | Function |
|---|---|---|
| railsc_stage | spice/railsc_stage.sp, layout/railsc_stage.tcl | S1 to S7 with tapered drivers, C1 and C2 as 55 MIM units each, about 580 pF of output decoupling; drawn in Magic and extracted into every whole-circuit bench |
| railsc_clkgen | spice/railsc_clkgen.sp, layout/railsc_clkgen.tcl | toggle flip-flop on req, two-phase non-overlap, run forces both phases off; the two phase paths drawn alike |
| railsc_comparator | spice/railsc_comparator.sp, layout/railsc_comparator.tcl | PMOS-input StrongARM, L = 0.6 um, charge-limited tail, delayed latch reset, threshold about 15 mV above ref, and about 30 mV lower while check is high; decide gates the run side of its clock gate; the pair drawn in one ABBA group |
| railsc_lightload | spice/railsc_lightload.sp, layout/railsc_lightload.tcl | light-load mode: after eight decisions in a row without a request, and only while pgood is high, decide lets the comparator decide on one clock edge in four, until the next request |
| railsc_softstart | spice/railsc_softstart.sp, layout/railsc_softstart.tcl | 100 kohm res_high_po and 3 pF MIM ramp, discharge, series and bypass switches |
| railsc_seq | rtl/railsc_seq.sv | synchronises en, releases the soft-start, counts the 64-cycle ramp, schedules the pgood checks, raises pgood |
| railsc | spice/railsc.sp | top level with the sequencer's kit output buffers and the estimated wire loads between blocks; its core brings out a supply pin for each of the stage, clock generator, comparator and light-load block, which the macro joins at vin |

## Layout

Each analog block is drawn by its own script in layout/, which places the kit's device generators and joins them with straight straps, and `make layout` writes the GDS files into build/layout/. Each drawn block has its own sign-off configuration of kind analog (signoff/railsc_stage.toml, signoff/railsc_comparator.toml and so on), which requires zero DRC errors, an LVS match and its own rows on the extracted netlist. The sizes come from the scripts and the areas from LVS, in the CI run on commit b1e296b.

| Block | Size (um) | Area from LVS (um2) | Own configuration | In the whole-circuit benches |
|---|---|---|---|---|
| railsc_stage | 569.2 x 458.0 | 260,694 | SIGNOFF PASS | extracted |
| railsc_comparator | 63.9 x 19.1 | 1,220.7 | SIGNOFF FAIL: threshold rows missed at ss_cold, in signoff/pending | schematic with estimated wire loads |
| railsc_clkgen | 27.1 x 11.8 | 321.0 | SIGNOFF PASS | extracted |
| railsc_lightload | 32.7 x 8.5 | 280.4 | SIGNOFF PASS | extracted |
| railsc_softstart | 42.5 x 39.9 | 1,692 | SIGNOFF PASS | extracted |

The stage has C1 and C2 on the left, the decoupling MIM over its PMOS on the right and the switch strip along the lower edge.

![Drawn power stage](doc/railsc_stage_layout.png)

The comparator has its tail capacitors on the left, the input pair in one ABBA group in the middle of the upper row with the check fingers on both sides, and the latch and logic in the lower rows.

![Drawn comparator](doc/railsc_comparator_layout.png)

| Clock generator | Light-load block | Soft-start |
|---|---|---|
| ![Drawn clock generator](doc/railsc_clkgen_layout.png) | ![Drawn light-load block](doc/railsc_lightload_layout.png) | ![Drawn soft-start](doc/railsc_softstart_layout.png) |

The pictures are written by `make layout-png` (scripts/layout_png.py) from the GDS files.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vin | supply | 1.7 to 1.9 V | the only supply |
| vss | ground | 0 V | |
| vout | output | 0.50 V | 10 to 400 uA, 100 pF of load capacitance outside the macro |
| vref | input | 0.50 V | disconnected in shutdown |
| clk | input | vin logic | 50 MHz, keeps running in shutdown |
| en | input | vin logic | asynchronous, high to run; hold low until vin is within 1.7 to 1.9 V |
| pgood | output | vin logic | high once the rail is in regulation |

## Results

All figures come from `signoff run` inside `.ci/run` on a clean clone of commit b1e296b (2026-12-23, 8 cores). doc/datasheet.md gives them per corner with the model's curves. "Four blocks extracted" means that the whole-circuit bench simulates the power stage, clock generator, light-load block and soft-start extracted from their layouts (capacitance only), and the comparator as its schematic with estimated wire loads. signoff labels such a run "on the schematic", because the comparator's drawing is not simulated. The model's parameters are simulated on the same netlists at each corner. "Worst" is the figure nearest its limit over the corners (tt, ss_cold, ff_hot), the `at` points and the 8 mismatch samples that the row names.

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

The rows marked own are the project's, in signoff/railsc.toml, and full_rate_output is the drawn stage's row in signoff/railsc_stage.toml, whose run also requires zero DRC errors and an LVS match. Every locked row is met. Four own rows are missed and listed in signoff/pending with their figures, so signoff/railsc.toml ends SIGNOFF OPEN. efficiency_10u was already missed on the schematic blocks after three recorded attempts (46.75% at best), and efficiency_30u, efficiency_10u_corners and idle_current_light lost their margin when the light-load block and the clock generator were drawn, since the drawn light-load block takes 47.5 fJ a cycle against 31.9 fJ with the schematic's estimated wiring, after three drawings (doc/design_notes.md, Drawn blocks). The stretch row efficiency_300u_stretch is missed at 68.80% and gates nothing.

The drawn blocks' own configurations give their rows on the extracted block alone. The clock generator's dead times are 0.77 to 1.38 ns, the soft-start's time constant 0.307 to 0.449 us and the light-load block's decision interval 80 ns, all met, so those three end SIGNOFF PASS. The comparator's ends SIGNOFF OPEN: its regulation trip point falls to 3.11 mV at ss_cold against at least 8 mV, and the check search there finds no flip, so neither its check trip point nor its check clock-to-above time is printed. The whole circuit therefore still simulates the comparator's schematic, and signoff/pending lists the three rows and the comparator's adoption.

Six planted faults are applied to copies by the configurations, and each was caught in the CI run on commit b1e296b. Swapping the comparator's inputs fails regulates_tt (8.2 mV). The light-load block's decide gate wired to run instead of light_b, in its schematic and its drawing alike, leaves the comparator deciding on every edge, and the model's efficiency at 10 uA falls to 31.2% against at least 40% (model_efficiency_10u), so this fault moves a figure of the model. pgood raised at the end of the ramp count fails sequencer_bench (23206 failed checks), the S2 driver chain with its taper reversed fails dead_time_21 at ff_hot (0.405 ns against at least 0.5 ns), a C1 unit drawn without its top-plate via fails the stage's LVS, and one inn finger of the comparator's ABBA row contacted on the inp row fails the comparator's LVS.

The whole of `.ci/run` on a clean clone of commit b1e296b, with an empty HOME and the builds, pytest and every signoff run, took 2152 s of wall time on 8 cores and 9,719 s of CPU time (user and system, `/usr/bin/time` around `.ci/run`). Of the wall time, 1144 s went to the rows of signoff/railsc.toml, 659 s to its planted faults and about 330 s to the five configurations of the drawn blocks. This meets CI's aim of 10,000 CPU seconds but misses its 30 minutes. A machine with two cores would need about 81 minutes at the same CPU time, within CI's 120 minutes. The mode_stuck fault reruns the model bench at tt, which takes the longest of the faults. doc/design_notes.md records how each deck's step cap was chosen and how each drawn block's deck time compares with its schematic (Drawn blocks, Time first).

## Running it

You need the machine's EDA image (ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow under FLOW_HOME, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT) and the tool `signoff`, which judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up, build and run one whole-circuit transient at tt (wake and regulation at 200 uA), which writes build/main/railsc_tt.png:

    bash scripts/setup.sh && make main

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    bash scripts/setup.sh && make check

`make datasheet` draws the datasheet's curves into doc/ from the run folders of a finished `signoff run signoff/railsc.toml` (build/signoff/railsc/spec). `make layout` draws every block into build/layout/ (and writes the comparator's schematic without its estimated wire loads for LVS), `make layout-png` draws their pictures into doc/, and `make layout-check` extracts a copy with the substrate cut under every NMOS tap ring and runs LVS on it, so that a ring joined to vss only through the substrate shows as an open. Both are part of `make all`. `make crossings` runs each block's bench at the crossings of the ranges from crossings/railsc_crossings.toml, outside CI, and writes doc/crossings.md.

While you design, `signoff sim signoff/railsc.toml BENCH --corner tt --samples 0` runs one bench at one corner. The benches are in bench/, and each prints its CPU time as cpu_s.

| Bench | Figures |
|---|---|
| regulation | vout_mean_mv, the mean over whole toggle cycles after 2.5 us (the mean to the end of the record if the stage no longer toggles), processor load of iload (200 uA unless a row sets it) |
| efficiency | efficiency_pct between toggles into phase 1 at least 1.3 us apart with the stored energy corrected, at 300 uA ending where vout is nearest its start, and up to 100 uA stopping at the first toggle that closes the window; the input current of the stage, clock generator, comparator and light-load block (iin_stage_ua and so on); clk_pin_ff, the charge that each rising clock edge draws over vdd |
| wake | wake_us from en to the last rise through 475 mV after which vout stays above, peak_iin_ma, pgood_us from en to pgood, pgood_vout_min_mv after pgood |
| loadstep | undershoot_mv for a 20 to 400 uA step with a 2 ns edge, put 10 ns after a decision of the light-load mode, the decision interval in force (interval_ns) and the step's delay after that decision, settled_mean_mv from 0.5 us after it |
| shutdown | iin_ua with en low and clk running, sequencer on kit transistors |
| idle | iin_ua with no load from 2.2 to 2.6 us, over whole toggle cycles, or whole clock periods with the charge that vout loses booked at vin when the stage does not toggle, sequencer on kit transistors; iin_light_ua, the same figure printed only when the light-load mode held through the window |
| comparator | threshold_mv, threshold_check_mv, energy_fj, tdec_1mv_ns, tclk_req_20mv_ns, tcheck_20mv_ns, energy_above_fj (15 mV above the trip point), energy_below_fj (a request) and the split of an above decision between its supply pins vin_clock (clock gate and reset), vin_tail (tail recharge) and vin (logic and wells) |
| lightload | engage_decisions, interval_ns, the times to leave the mode on req, pgood and en, energy_fj a 50 MHz cycle in light-load mode and energy_full_fj at the full rate, with the comparator's clock gate as the load of decide |
| stage | vout at three toggle rates open loop, ro_ohm, egate_pj, cb1_pct and cb2_pct, cout_pf, skew_ps |
| clkgen | dead12_ns and dead21_ns at the switch gates, skew_ns, toggle_errors, reset_errors, shutdown_na |
| softstart | tau_us, ref_final_mv |
| comparator_noise | noise_uv, the input-referred noise estimated by .noise at a frozen mid-integration bias over 1/(2 Tint), with the MOS and resistor shares, which railsc/noise.py sums from the spectra by device kind |
| sequencer_leakage | leakage_na of the sequencer on kit transistors after pgood, pgood_us |
| model | efficiency_min_pct from 100 to 400 uA at 1.8 V, agreement_pp with the whole-circuit efficiency deck at 300 uA, efficiency_10u_pct, and at tt agreement_10u_pp with the efficiency deck at 10 uA, from the stage, comparator, clkgen, lightload, comparator_noise and sequencer_leakage decks run at the same corner (railsc/model_bench.py) |
| sequencer | failures of the Verilator testbench and unknown_outputs of the Icarus reset test (scripts/sequencer_bench.sh) |
| flow | setup_slack_ns, hold_slack_ns and violations of the sequencer routed by the OpenROAD flow on sky130_fd_sc_hd (scripts/flow.sh) |

The whole-circuit benches use the same sources: clk through 100 ohm with 200 ps edges, vref through 10 kohm, en with 1 ns edges, vin through 1 ohm, and the processor profile (a triangular spike every 40 ns with 2 ns rise and 8 ns fall, plus 10% leakage) with 100 pF. The measurements are in the Python package railsc/ (numpy and scipy), run as post scripts on the waveforms that each deck writes in its run folder.

Documents: doc/datasheet.md, doc/design_review.rst (the review's findings and the tests that cover them), doc/design_notes.md (each design failure with its cause and fix, the attempts at missed budgets and the step-cap comparison) and doc/crossings.md (the block benches at the crossings).
