# Railsc

Railsc is a hard macro for SKY130: a fully integrated 3:1 Dickson switched-capacitor step-down converter that brings a 0.50 V rail into regulation within 2 us of enable, from a 1.7 to 1.9 V supply, for an always-on accelerator tile. Its control is hysteretic. A clocked comparator compares vout with a soft-started copy of the reference on every rising edge of the 50 MHz clock, and when vout is below the threshold its request toggles the power stage into its other phase, so the switching frequency follows the load. pgood rises when a check decision, taken at a threshold about 30 mV lower, finds the rail above it. Once pgood is high and eight decisions in a row have requested nothing, a light-load mode lets the comparator decide on only one clock edge in four, which cuts its energy at light load, and the first request brings back a decision on every edge.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and the power stage is drawn by a Magic Tcl script from the kit's device generators. The sequencer is synthesisable SystemVerilog. It runs inside the whole-circuit transients through d_cosim and Verilator, and the shutdown and idle benches simulate its Yosys netlist on the kit's transistor-level cells. A self-checking Verilator testbench and an Icarus reset test check it, and one script takes it through the stock OpenROAD flow on sky130_fd_sc_hd. A Python output-impedance model, fed by block simulations at each corner, gives the efficiency over the load range and is compared with the transistors at 300 uA.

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
| railsc_clkgen | spice/railsc_clkgen.sp | toggle flip-flop on req, two-phase non-overlap, run forces both phases off |
| railsc_comparator | spice/railsc_comparator.sp | PMOS-input StrongARM, L = 0.6 um, charge-limited tail, delayed latch reset, threshold about 15 mV above ref, and about 30 mV lower while check is high; decide gates the run side of its clock gate |
| railsc_lightload | spice/railsc_lightload.sp | light-load mode: after eight decisions in a row without a request, and only while pgood is high, decide lets the comparator decide on one clock edge in four, until the next request |
| railsc_softstart | spice/railsc_softstart.sp | 100 kohm res_high_po and 3 pF MIM ramp, discharge, series and bypass switches |
| railsc_seq | rtl/railsc_seq.sv | synchronises en, releases the soft-start, counts the 64-cycle ramp, schedules the pgood checks, raises pgood |
| railsc | spice/railsc.sp | top level with the sequencer's kit output buffers and the estimated wire loads between blocks; its core brings out a supply pin for each of the stage, clock generator, comparator and light-load block, which the macro joins at vin |

The stage's layout is 569.2 x 458.0 um (railsc_stage.area_um2 of 260,694 um2 from LVS in `signoff run signoff/railsc_stage.toml`, in the CI run on commit 5777606, extracted layout), with C1 and C2 on the left, the decoupling MIM over its PMOS on the right and the switch strip along the lower edge.

![Drawn power stage](doc/railsc_stage_layout.png)

The picture is written by `make layout-png` (scripts/layout_png.py) from build/layout/railsc_stage.gds.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vin | supply | 1.7 to 1.9 V | the only supply |
| vss | ground | 0 V | |
| vout | output | 0.50 V | 10 to 400 uA, 100 pF of load capacitance outside the macro |
| vref | input | 0.50 V | disconnected in shutdown |
| clk | input | vin logic | 50 MHz, keeps running in shutdown |
| en | input | vin logic | asynchronous, high to run |
| pgood | output | vin logic | high once the rail is in regulation |

## Results

All figures come from `signoff run` inside `.ci/run` on a clean clone of commit 5777606 (2026-12-23, 8 cores). doc/datasheet.md gives them per corner with the model's curves. Every whole-circuit bench simulates the power stage extracted from its layout (capacitance only) with the comparator, light-load block, clock generator and soft-start as schematics with estimated wire loads. signoff labels such a run "on the schematic", because not every block is drawn. The model's parameters are simulated on the same netlists at each corner. "Worst" is the figure nearest its limit over the corners (tt, ss_cold, ff_hot), the `at` points and the 8 mismatch samples that the row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| regulates_tt: mean output, 200 uA, tt | 470 to 560 mV | 520.8 mV | tt | extracted stage | met |
| regulates: mean output, 200 uA | 470 to 560 mV | 532.1 mV | ff_hot | extracted stage | met |
| vout_mean: 10 to 400 uA, 1.7 to 1.9 V | 470 to 560 mV | 537.7 mV | ff_hot, 10 uA, 1.9 V | extracted stage | met |
| efficiency_300u: 300 uA, 1.8 V, tt | at least 60% | 70.05% | tt | extracted stage | met |
| wake: 200 uA | at most 2 us | 1.252 us | ss_cold | extracted stage | met |
| undershoot: 20 to 400 uA step, 10 ns after a light-load decision | at most 110 mV | 52.8 mV | tt | extracted stage | met |
| shutdown_current: ff_hot | at most 3 uA | 0.028 uA | ff_hot | extracted stage, sequencer on kit cells | met |
| idle_current: tt, no load | at most 10 uA | 1.90 uA | tt | extracted stage, sequencer on kit cells | met |
| model_efficiency: 100 to 400 uA, 1.8 V | at least 50% | 63.3% | ff_hot | model, parameters from the extracted stage | met |
| efficiency_300u_stretch (stretch) | at least 70% | 70.05% | tt | extracted stage | met |
| wake_peak_current (stretch) | at most 5 mA | 3.57 mA | ff_hot | extracted stage | met |
| loop_settles: mean after the step | 470 to 560 mV | 508.2 mV | ss_cold | extracted stage | met |
| vout_mean_mismatch: 8 samples, tt | 470 to 560 mV | 524.4 mV | tt, sample 6 | extracted stage | met |
| wake_mismatch: 8 samples, tt | at most 2 us | 1.111 us | tt, sample 3 | extracted stage | met |
| model_agreement: efficiency at 300 uA | at most 3 pp | 1.16 pp | ff_hot | model against extracted stage | met |
| sequencer_bench: failed checks | 0 | 0 | | RTL in Verilator | met |
| sequencer_reset: unknown outputs | 0 | 0 | | RTL in Icarus | met |
| flow_setup_slack | at least 0 ns | 0.171 ns | slow and fast | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.192 ns | slow and fast | routed sequencer | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| pgood_in_regulation (own): en to pgood, 400 uA, 1.7 V, -20 and 85 C | at most 2 us | 1.651 us | every corner | extracted stage | met |
| pgood_vout_min (own): least vout after pgood, 400 uA, 1.7 V, -20 and 85 C | at least 475 mV | 480.9 mV | ff, -20 C | extracted stage | met |
| dead_time_12 and dead_time_21 (own): dead time at the switch gates | 0.5 to 1.5 ns | 1.321 ns | ss_cold | extracted stage | met |
| efficiency_10u (own): 10 uA, 1.8 V, tt | at least 50% | 46.75% | tt | extracted stage | missed, in signoff/pending |
| efficiency_30u (own): 30 uA, 1.8 V, tt | at least 60% | 60.39% | tt | extracted stage | met |
| efficiency_100u (own): 100 uA, 1.8 V, tt | at least 65% | 66.75% | tt | extracted stage | met |
| efficiency_10u_corners (own): 10 uA, 1.8 V, ss_cold and ff_hot | at least 40% | 40.97% | ff_hot | extracted stage | met |
| idle_current_light (own): no load, light-load mode engaged, tt | at most 2 uA | 1.90 uA | tt | extracted stage, sequencer on kit cells | met |
| model_agreement_10u (own): efficiency at 10 uA, tt | at most 3 pp | 0.92 pp | tt | model against extracted stage | met |
| model_efficiency_10u (own): model at 10 uA, 1.8 V, tt | at least 40% | 47.67% | tt | model, parameters from the extracted stage | met |
| light_engage and light_interval (own): decisions before the mode engages, time between decisions in it | 8; 79 to 81 ns | 8; 80 ns | every corner | light-load block, schematic | met |
| full_rate_output (stage): open loop, one toggle every 20 ns, 400 uA, 1.7 V | at least 470 mV | 517.6 mV | ss_cold | extracted stage | met |

The rows marked own are the project's, in signoff/railsc.toml, and full_rate_output is the drawn stage's row in signoff/railsc_stage.toml, whose run also requires zero DRC errors and an LVS match. Every row is met except efficiency_10u, which three recorded attempts leave at 46.75% and signoff/pending lists with that figure, so signoff/railsc.toml ends SIGNOFF OPEN. The stretch row efficiency_300u_stretch is met by 0.05 points. signoff/pending also lists the architecture's block budgets that are still missed and the blocks not yet drawn.

Five planted faults are applied to copies by the two configurations, and each was caught in the CI run on commit 5777606. Swapping the comparator's inputs fails regulates_tt (8.2 mV). The light-load block's decide gate wired to run instead of light_b leaves the comparator deciding on every edge, and the model's efficiency at 10 uA falls to 33.1% against at least 40% (model_efficiency_10u), so this fault moves a figure of the model. pgood raised at the end of the ramp count fails sequencer_bench (23206 failed checks), the S2 driver chain with its taper reversed fails dead_time_21 at ff_hot (0.413 ns against at least 0.5 ns), and a C1 unit drawn without its top-plate via fails LVS.

The whole of `.ci/run` on a clean clone of commit 5777606, with an empty HOME and the builds, pytest and both signoff runs, took 3644 s of wall time on 8 cores and 19,819 s of CPU time (user and system, `/usr/bin/time` around `.ci/run`). Of the wall time, 2484 s went to the rows of signoff/railsc.toml, 893 s to its planted faults and the remaining 267 s to the builds, pytest and signoff/railsc_stage.toml. This misses CI's aim of 30 minutes and 10,000 CPU seconds. The machine of that run (AMD EPYC at 2.0 GHz) is slower than the one of the CI run on commit d2e3f73, which took 1739 s and 8087 s for the same benches: an efficiency run at 10 uA took 150 to 210 s of CPU there and 353 to 491 s here. A machine of this speed with two cores would need about 2.8 hours, past CI's 120 minutes, so the CPU time must come down before CI can move to such a machine. The mode_stuck fault reruns the model bench at tt, which takes the longest of the faults. The light-load efficiency and regulation decks stop as soon as their window closes, so a 10 uA regulation run at 1.9 V ends at about 9.6 us instead of 15.5 us. doc/design_notes.md records how each deck's step cap was chosen.

## Running it

You need the machine's EDA image (ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow under FLOW_HOME, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT) and the tool `signoff`, which judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up, build and run one whole-circuit transient at tt (wake and regulation at 200 uA), which writes build/main/railsc_tt.png:

    bash scripts/setup.sh && make main

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    bash scripts/setup.sh && make check

`make datasheet` draws the datasheet's curves into doc/ from the run folders of a finished `signoff run signoff/railsc.toml` (build/signoff/railsc/spec). `make layout` draws the power stage into build/layout/railsc_stage.gds, and `make layout-check` extracts a copy with the substrate cut under every NMOS tap ring and runs LVS on it, so that a ring joined to vss only through the substrate shows as an open. Both are part of `make all`. `make crossings` runs each block's bench at the crossings of the ranges from crossings/railsc_crossings.toml, outside CI, and writes doc/crossings.md.

While you design, `signoff sim signoff/railsc.toml BENCH --corner tt --samples 0` runs one bench at one corner. The benches are in bench/, and each prints its CPU time as cpu_s.

| Bench | Figures |
|---|---|
| regulation | vout_mean_mv, the mean over whole toggle cycles after 2.5 us (the mean to the end of the record if the stage no longer toggles), processor load of iload (200 uA unless a row sets it) |
| efficiency | efficiency_pct between toggles into phase 1 at least 1.3 us apart with the stored energy corrected, at 300 uA ending where vout is nearest its start, and up to 100 uA stopping at the first toggle that closes the window; the input current of the stage, clock generator, comparator and light-load block (iin_stage_ua and so on); clk_pin_ff, the charge that each rising clock edge draws over vdd |
| wake | wake_us from en to the last rise through 475 mV after which vout stays above, peak_iin_ma, pgood_us from en to pgood, pgood_vout_min_mv after pgood |
| loadstep | undershoot_mv for a 20 to 400 uA step with a 2 ns edge, put 10 ns after a decision of the light-load mode, the decision interval in force (interval_ns) and the step's delay after that decision, settled_mean_mv from 0.5 us after it |
| shutdown | iin_ua with en low and clk running, sequencer on kit transistors |
| idle | iin_ua with no load from 2.2 to 2.6 us, over whole toggle cycles, or whole clock periods with the charge that vout loses booked at vin when the stage does not toggle, sequencer on kit transistors; iin_light_ua, the same figure printed only when the light-load mode held through the window |
| comparator | threshold_mv, threshold_check_mv, energy_fj, tdec_1mv_ns, tclk_req_20mv_ns, tcheck_20mv_ns, energy_above_fj (15 mV above the trip point), energy_below_fj (a request) and the split of an above decision between clock, tail and logic |
| lightload | engage_decisions, interval_ns, the times to leave the mode on req, pgood and en, energy_fj a 50 MHz cycle in light-load mode and energy_full_fj at the full rate, with the comparator's clock gate as the load of decide |
| stage | vout at three toggle rates open loop, ro_ohm, egate_pj, cb1_pct and cb2_pct, cout_pf, skew_ps |
| clkgen | dead12_ns and dead21_ns at the switch gates, skew_ns, toggle_errors, reset_errors, shutdown_na |
| softstart | tau_us, ref_final_mv |
| comparator_noise | noise_uv, the input-referred noise estimated by .noise at a frozen mid-integration bias over 1/(2 Tint), with the MOS and resistor shares |
| sequencer_leakage | leakage_na of the sequencer on kit transistors after pgood, pgood_us |
| model | efficiency_min_pct from 100 to 400 uA at 1.8 V, agreement_pp with the whole-circuit efficiency deck at 300 uA, efficiency_10u_pct, and at tt agreement_10u_pp with the efficiency deck at 10 uA, from the stage, comparator, clkgen, lightload, comparator_noise and sequencer_leakage decks run at the same corner (railsc/model_bench.py) |
| sequencer | failures of the Verilator testbench and unknown_outputs of the Icarus reset test (scripts/sequencer_bench.sh) |
| flow | setup_slack_ns, hold_slack_ns and violations of the sequencer routed by the OpenROAD flow on sky130_fd_sc_hd (scripts/flow.sh) |

The whole-circuit benches use the same sources: clk through 100 ohm with 200 ps edges, vref through 10 kohm, en with 1 ns edges, vin through 1 ohm, and the processor profile (a triangular spike every 40 ns with 2 ns rise and 8 ns fall, plus 10% leakage) with 100 pF. The measurements are in the Python package railsc/ (numpy and scipy), run as post scripts on the waveforms that each deck writes in its run folder.

Documents: doc/datasheet.md, doc/design_review.rst (the review's findings and the tests that cover them), doc/design_notes.md (each design failure with its cause and fix, the attempts at missed budgets and the step-cap comparison) and doc/crossings.md (the block benches at the crossings).
