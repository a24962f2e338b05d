# Railsc

Railsc is a hard macro for SKY130: a fully integrated 3:1 Dickson switched-capacitor step-down converter that brings a 0.50 V rail into regulation within 2 us of enable, from a 1.7 to 1.9 V supply, for an always-on accelerator tile. Its control is hysteretic. A clocked comparator compares vout with a soft-started copy of the reference on every rising edge of the 50 MHz clock, and when vout is below the threshold its request toggles the power stage into its other phase, so the switching frequency follows the load.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The sequencer is synthesisable SystemVerilog. It runs inside the whole-circuit transients through d_cosim and Verilator, and the shutdown and idle benches simulate its Yosys netlist on the kit's transistor-level cells.

## Block diagram

```
                 vref                                                                  vin
                  |                                                                     |
          +-------v--------+   ref   +-------------------+   req   +-------------+ p1, p2 +-v----------------+
          |railsc_softstart|-------->| railsc_comparator |-------->|railsc_clkgen|------->| railsc_stage     |--+--> vout
          +---^--------^---+         | StrongARM, latch  |<--+     | toggle,     |        | S1..S7, drivers, |  |
   ss_release |        | ss_bypass   +---^--------+------+   |     | non-overlap |        | C1, C2, decap    |  |
              |        |             run |  above |   vout   |     +------^------+        +------------------+  |
          +---+--------+-----------------+--------v----+      +-----------|--------------------------------------+
en ------>| railsc_seq (SystemVerilog, clock gated by en)|--- run ---------+
clk ----->|                                              |---> pgood
          +----------------------------------------------+
```

| Block | File | Function |
|---|---|---|
| railsc_stage | spice/railsc_stage.sp | S1 to S7 with tapered drivers, C1 and C2 as 55 MIM units each, 582 pF of output decoupling |
| railsc_clkgen | spice/railsc_clkgen.sp | toggle flip-flop on req, two-phase non-overlap, run forces both phases off |
| railsc_comparator | spice/railsc_comparator.sp | PMOS-input StrongARM, L = 0.6 um, charge-limited tail, delayed latch reset, threshold 15 mV above ref |
| railsc_softstart | spice/railsc_softstart.sp | 100 kohm res_high_po and 3 pF MIM ramp, discharge, series and bypass switches |
| railsc_seq | rtl/railsc_seq.sv | synchronises en, releases the soft-start, counts the 64-cycle ramp, raises pgood |
| railsc | spice/railsc.sp | top level with the sequencer's kit output buffers and the estimated wire loads between blocks |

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

All figures come from `signoff run signoff/railsc.toml` inside `.ci/run` on a clean clone of commit e929266 (2026-12-21, 8 cores), on the schematics with estimated wire loads. No figure comes from an extracted layout yet, because the power stage is not drawn, and the model is not built. "Worst" is the figure nearest its limit over the corners (tt, ss_cold, ff_hot), the `at` points and the 8 mismatch samples that the row names.

| Row | Limit | Worst | Range | Source | Status |
|---|---|---|---|---|---|
| regulates_tt: mean output, 200 uA, tt | 470 to 560 mV | 520.8 mV | 520.8 | schematic | met |
| regulates: mean output, 200 uA | 470 to 560 mV | 528.5 mV (ff_hot) | 512.9 to 528.5 | schematic | met |
| vout_mean: 10 to 400 uA, 1.7 to 1.9 V | 470 to 560 mV | 535.7 mV (ff_hot, 10 uA, 1.9 V) | 502.4 to 535.7 | schematic, not yet extracted | met on the schematic |
| efficiency_300u: 300 uA, 1.8 V, tt | at least 60% | 72.1% | 72.1 | schematic, not yet extracted | met on the schematic |
| wake: 200 uA | at most 2 us | 1.25 us (ss_cold) | 0.83 to 1.25 | schematic | met |
| undershoot: 20 to 400 uA step | at most 110 mV | 31.2 mV (tt) | 21.1 to 31.2 | schematic | met |
| shutdown_current: ff_hot | at most 3 uA | 0.014 uA | 0.014 | schematic, sequencer on kit cells | met |
| idle_current: tt, no load | at most 10 uA | 5.77 uA | 5.77 | schematic, sequencer on kit cells | met |
| model_efficiency: 100 to 400 uA, 1.8 V | at least 50% | none | | model, not built | pending |
| efficiency_300u_stretch (stretch) | at least 70% | 72.1% | 72.1 | schematic | met |
| wake_peak_current (stretch) | at most 5 mA | 3.25 mA (ff_hot) | 2.46 to 3.25 | schematic | met |
| loop_settles: mean after the step | 470 to 560 mV | 505.9 mV (ss_cold) | 505.9 to 523.8 | schematic | met |
| vout_mean_mismatch: 8 samples, tt | 470 to 560 mV | 525.7 mV | 520.7 to 525.7 | schematic | met |
| wake_mismatch: 8 samples, tt | at most 2 us | 1.009 us | 0.967 to 1.009 | schematic | met |
| model_agreement: efficiency at 300 uA | at most 3 pp | none | | model, not built | pending |
| sequencer_bench | 0 failures | none | | bench not built | pending |
| sequencer_reset | 0 unknown outputs | none | | bench not built | pending |
| flow_setup_slack | at least 0 ns | none | | flow not built | pending |
| flow_hold_slack | at least 0 ns | none | | flow not built | pending |
| flow_violations | 0 | none | | flow not built | pending |

The last line of that run was SIGNOFF OPEN: every failed item is in signoff/pending. The signoff run took 1232 s of wall time, and the whole of `.ci/run`, with the builds and pytest, 1248 s. Its 40 ngspice runs took 9267 s of CPU time together (cpu_s in each run's log). A 10 uA regulation run is the longest at 590 to 650 s, and the idle run, with the sequencer on kit transistors, takes 480 s. A 200 uA regulation or wake run takes 110 to 200 s.

## Running it

You need the machine's EDA image (ngspice 45, Verilator, Yosys, the sky130A kit under PDK_ROOT) and the tool `signoff`, which judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Set up, build and run one whole-circuit transient at tt (wake and regulation at 200 uA), which writes build/main/railsc_tt.png:

    bash scripts/setup.sh && make main

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    bash scripts/setup.sh && make check

While you design, `signoff sim signoff/railsc.toml BENCH --corner tt --samples 0` runs one bench at one corner. The benches are in bench/, and each prints its CPU time as cpu_s.

| Bench | Figures |
|---|---|
| regulation | vout_mean_mv, the mean over whole toggle cycles after 2.5 us, processor load of iload (200 uA unless a row sets it) |
| efficiency | efficiency_pct at 300 uA over whole toggle cycles that are also whole processor cycles |
| wake | wake_us from en to the last rise through 475 mV after which vout stays above, peak_iin_ma |
| loadstep | undershoot_mv for a 20 to 400 uA step with a 2 ns edge, settled_mean_mv from 0.5 us after it |
| shutdown | iin_ua with en low and clk running, sequencer on kit transistors |
| idle | iin_ua with no load after pgood, sequencer on kit transistors |
| comparator | threshold_mv, energy_fj, tdec_1mv_ns, tclk_req_20mv_ns |
| stage | vout at three toggle rates open loop, ro_ohm, egate_pj, cb1_pct and cb2_pct, cout_pf, skew_ps |
| clkgen | dead12_ns and dead21_ns at the switch gates, skew_ns, toggle_errors, reset_errors, shutdown_na |
| softstart | tau_us, ref_final_mv |

The whole-circuit benches use the same sources: clk through 100 ohm with 200 ps edges, vref through 10 kohm, en with 1 ns edges, vin through 1 ohm, and the processor profile (a triangular spike every 40 ns with 2 ns rise and 8 ns fall, plus 10% leakage) with 100 pF. The measurements are in the Python package railsc/ (numpy and scipy), run as post scripts on the waveforms that each deck writes in its run folder.

Documents: doc/datasheet.md, doc/design_review.rst (the review's findings and the tests that cover them) and doc/design_notes.md (each design failure with its cause and fix, and the attempts at missed budgets).
