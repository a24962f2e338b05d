# Railsc datasheet

Railsc converts a 1.7 to 1.9 V supply into a regulated 0.50 V rail for loads of 10 to 400 uA. It is a 3:1 Dickson switched-capacitor converter with two 100 pF MIM flying capacitors and 582 pF of on-chip output decoupling. A clocked comparator decides on each rising clock edge whether the stage toggles, so the switching frequency follows the load, up to one toggle per 20 ns clock period (25 MHz full period).

Every figure below comes from the schematics with estimated wire loads, simulated by `signoff`. The power stage is not drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

## Operation

After en rises, the sequencer synchronises it in three clock cycles and then raises run and ss_release. The reference ramp (100 kohm and 3 pF, about 0.36 us with the 10 kohm source at tt) lets the comparator pull vout up. After a 64-cycle count (1.28 us), ss_bypass shorts the ramp resistor, and pgood rises at the first decision above the threshold. From then on the sequencer's clock is stopped. en low clears the sequencer at once, holds both phases off and disconnects vref.

The loop regulates the valley of vout at a threshold 15 mV above the reference (15.8 mV at tt), so the mean output sits about 20 mV above 0.50 V at 200 uA. At light load each toggle is a charge-sharing step of 20 to 40 mV, which raises the mean.

## Electrical characteristics

DATASHEET_TABLE

## Blocks

| Block | Figure | tt | ss_cold | ff_hot | Plan budget |
|---|---|---|---|---|---|
| Stage | Ro at 25 MHz, 300 uA (ohm) | 108 | 124 | 113 | at most 130 at ss_cold |
| Stage | gate energy of switches and drivers (pJ per period) | 1.95 | 1.64 | 2.33 | at most 2 |
| Stage | Cb1, Cb2 as a share of C1 (%) | 0.70 | 0.62 | 0.78 | at most 1.2 |
| Clock generator | dead time at the switch gates (ns) | 0.89 to 0.90 | 1.13 to 1.17 | 0.71 to 0.74 | 0.5 to 1.5 |
| Comparator | threshold above ref (mV) | 15.8 | 11.2 | 20.9 | 15 by design |
| Comparator | energy per decision (fJ) | 264 | 200 | 328 | at most 250 at tt |
| Comparator | clock to request, 20 mV overdrive (ns) | 4.2 | 7.1 | 3.4 | at most 1.5 at ss_cold |
| Soft-start | ramp time constant (us) | 0.36 | 0.43 | 0.29 | about 0.33 |

The block figures come from the block benches, `signoff sim signoff/railsc.toml BENCH --corner CORNER`. Over 8 mismatch samples at tt (`--samples 8`), the comparator's threshold lies between 10.5 and 20.2 mV above ref, with a sigma of 3.7 mV. The comparator misses its energy and speed budgets, as doc/design_notes.md records. The loop still regulates at every corner, because an undecided cycle counts as no toggle and the next decision sees more overdrive.

## Wake and regulation at tt

![vout and phase 1 at tt, 200 uA](railsc_tt.png)

The plot is written by `make main` (railsc/main.py) from one run of the regulation bench at tt, 1.8 V and 200 uA.
