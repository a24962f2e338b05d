# Railsc datasheet

Railsc converts a 1.7 to 1.9 V supply into a regulated 0.50 V rail for loads of 10 to 400 uA. It is a 3:1 Dickson switched-capacitor converter with two 100 pF MIM flying capacitors and 582 pF of on-chip output decoupling. A clocked comparator decides on each rising clock edge whether the stage toggles, so the switching frequency follows the load, up to one toggle per 20 ns clock period (25 MHz full period).

Every figure below comes from the schematics with estimated wire loads, simulated by `signoff`. The power stage is not drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

## Operation

After en rises, the sequencer synchronises it in three clock cycles and then raises run and ss_release. The reference ramp (100 kohm and 3 pF, a time constant of 0.36 us with the 10 kohm source at tt in bench softstart) lets the comparator pull vout up. After a 64-cycle count (1.28 us), ss_bypass shorts the ramp resistor, and pgood rises at the first decision above the threshold. From then on the sequencer's clock is stopped. en low clears the sequencer at once, holds both phases off and disconnects vref.

The loop regulates the valley of vout at a threshold 15 mV above the reference (15.8 mV at tt in bench comparator), so the mean output sits about 20 mV above 0.50 V at 200 uA. At light load each toggle is a charge-sharing step of 20 to 40 mV, which raises the mean.

## Electrical characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Mean output (mV) | 200 uA processor load, 1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot) | 520.8 | 512.9 | 528.5 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.7 V | 522.0 | 520.4 | 524.7 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.9 V | 533.7 | 532.5 | 535.7 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.7 V | 504.4 | 502.4 | 504.6 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.9 V | 521.2 | 518.0 | 526.1 | 470 to 560 |
| Efficiency (%) | 300 uA, 1.8 V | 72.1 | | | at least 60 |
| Wake time (us) | en to vout staying above 475 mV, 200 uA | 1.008 | 1.251 | 0.827 | at most 2 |
| Peak input current in wake (mA) | 200 uA | 2.80 | 2.46 | 3.25 | at most 5 (stretch) |
| Undershoot (mV) | 20 to 400 uA step, 2 ns edge | 31.2 | 26.0 | 21.1 | at most 110 |
| Mean output after the step (mV) | 400 uA | 516.3 | 505.9 | 523.8 | 470 to 560 |
| Shutdown supply current (uA) | en low, clk running | | | 0.014 | at most 3 at ff_hot |
| Idle supply current (uA) | no load, after pgood | 5.77 | | | at most 10 at tt |

The figures come from the schematics, in the CI run on commit e929266 (`signoff run signoff/railsc.toml`). Over 8 mismatch samples at tt, the mean output at 200 uA lies between 520.7 and 525.7 mV and the wake time between 0.967 and 1.009 us.

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Budget of the architecture |
|---|---|---|---|---|---|
| Stage | Ro at 25 MHz, 300 uA (ohm) | 108 | 124 | 113 | at most 130 at ss_cold |
| Stage | gate energy of switches and drivers (pJ per period) | 1.95 | 1.64 | 2.33 | at most 2 |
| Stage | Cb1, Cb2 as a share of C1 (%) | 0.70 | 0.62 | 0.78 | at most 1.2 |
| Clock generator | dead time at the switch gates (ns) | 0.89 to 0.90 | 1.19 | 0.72 to 0.73 | 0.5 to 1.5 |
| Clock generator and stage | driver skew (ns) | 0.09 | 0.12 | 0.07 | at most half the dead time |
| Comparator | threshold above ref (mV) | 15.8 | 11.2 | 20.9 | 15 by design |
| Comparator | energy per decision (fJ) | 264 | 200 | 328 | at most 250 at tt |
| Comparator | clock to request, 20 mV overdrive (ns) | 4.2 | 7.1 | 3.4 | at most 1.5 at ss_cold |
| Soft-start | ramp time constant (us) | 0.36 | 0.43 | 0.29 | about 0.33 |

The block figures come from the block benches, `signoff sim signoff/railsc.toml BENCH --corner CORNER --samples 0`, run on commit e929266. The clock generator's bench loads it with the real stage. Over 8 mismatch samples at tt (`--samples 8`), the comparator's threshold lies between 10.5 and 20.2 mV above ref, with a sigma of 3.7 mV. The comparator misses its energy and speed budgets, as doc/design_notes.md records. The loop still regulates at every corner, because an undecided cycle counts as no toggle and the next decision sees more overdrive.

## Wake and regulation at tt

![vout and phase 1 at tt, 200 uA](railsc_tt.png)

The plot is written by `make main` (railsc/main.py) from one run of the regulation bench at tt, 1.8 V and 200 uA.
