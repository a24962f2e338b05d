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

RESULTS_TABLE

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

The whole-circuit benches use the plan's sources: clk through 100 ohm with 200 ps edges, vref through 10 kohm, en with 1 ns edges, vin through 1 ohm, and the processor profile (a triangular spike every 40 ns with 2 ns rise and 8 ns fall, plus 10% leakage) with 100 pF. The measurements are in the Python package railsc/ (numpy), run as post scripts on the waveforms that each deck writes in its run folder.

Documents: doc/datasheet.md, doc/design_review.rst (the review's findings and the tests that cover them) and doc/design_notes.md (each design failure with its cause and fix, and the attempts at missed budgets).
