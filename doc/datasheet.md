# Railsc datasheet

Railsc converts a 1.7 to 1.9 V supply into a regulated 0.50 V rail for loads of 10 to 400 uA. It is a 3:1 Dickson switched-capacitor converter with two 100 pF MIM flying capacitors and about 560 pF of on-chip output decoupling. A clocked comparator decides on each rising clock edge whether the stage toggles, so the switching frequency follows the load, up to one toggle per 20 ns clock period (25 MHz full period).

The power stage is drawn (569.2 x 458.0 um) and every whole-circuit figure below is simulated with the stage extracted from its layout. The comparator, clock generator and soft-start are schematics with estimated wire loads. The model is not built yet, so no figure comes from it.

## Operation

After en rises, the sequencer synchronises it in three clock cycles and then raises run and ss_release. The reference ramp (100 kohm and 3 pF, a time constant of 0.36 us with the 10 kohm source at tt) lets the comparator pull vout up. After a 64-cycle count (1.28 us), ss_bypass shorts the ramp resistor.

From the sixteenth cycle after ss_bypass, one decision in four is a check decision. The sequencer raises check on the falling clock edge before it, and the comparator then switches extra input width onto its inn side, which lowers its threshold by 28 to 35 mV over the corners, to 17.9 mV under the reference at tt. A check cycle always toggles the stage, so the rail loses no packet to it. pgood rises on the falling edge after the first check decision that finds vout above the check threshold, and from then on the sequencer's clock is stopped. en low clears the sequencer at once, holds both phases off and disconnects vref.

| Event | When |
|---|---|
| run and ss_release rise | third rising clock edge that the gated clock sees after en |
| ss_bypass rises | 64 cycles (1.28 us) later |
| first check decision | sixteenth rising edge after ss_bypass (0.32 us later) |
| pgood rises | falling edge after the first check decision that reads above, 1.65 us after en in bench wake at every corner |

The loop regulates at a threshold about 15 mV above the reference (16.8 mV at tt in bench comparator). The comparator samples 2 ns before each processor spike, near the top of the ripple, so the mean output sits 14 to 33 mV above 0.50 V at 200 uA. At light load each toggle is a charge-sharing step of 20 to 40 mV, which raises the mean.

## Electrical characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Mean output (mV) | 200 uA processor load, 1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot) | 521.5 | 514.1 | 533.5 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.7 V | 522.5 | 520.5 | 525.5 | 470 to 560 |
| Mean output (mV) | 10 uA, 1.9 V | 535.2 | 533.5 | 537.3 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.7 V | 505.9 | 502.7 | 506.9 | 470 to 560 |
| Mean output (mV) | 400 uA, 1.9 V | 522.2 | 520.5 | 531.3 | 470 to 560 |
| Efficiency (%) | 300 uA, 1.8 V | 69.3 | | | at least 60 (70 stretch) |
| Wake time (us) | en to vout staying above 475 mV, 200 uA | 1.047 | 1.291 | 0.885 | at most 2 |
| Peak input current in wake (mA) | 200 uA | 2.95 | 2.54 | 3.08 | at most 5 (stretch) |
| Undershoot (mV) | 20 to 400 uA step, 2 ns edge | 23.7 | 32.5 | 29.3 | at most 110 |
| Mean output after the step (mV) | 400 uA | 517.5 | 507.4 | 529.0 | 470 to 560 |
| en to pgood (us) | 400 uA, 1.7 V, at -20 C and 85 C | 1.651 | 1.651 | 1.651 | at most 2 (own row) |
| Least vout after pgood (mV) | 400 uA, 1.7 V, -20 C / 85 C | 485.7 / 489.9 | 487.2 / 492.2 | 482.3 / 490.6 | at least 475 (own row) |
| Shutdown supply current (uA) | en low, clk running | | | 0.015 | at most 3 at ff_hot |
| Idle supply current (uA) | no load, after pgood | 5.86 | | | at most 10 at tt |

The corners are tt (1.8 V, 25 C), ss_cold (1.7 V, -20 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low), and a row's own supply or temperature replaces the corner's. The ss_cold column of the pgood rows is slow silicon with high passives at both temperatures, and likewise for the others. The figures come from `signoff run signoff/railsc.toml` in the CI run on commit a09c70e. Over 8 mismatch samples at tt, the mean output at 200 uA lies between 517.7 and 524.4 mV and the wake time between 1.031 and 1.071 us.

The efficiency is taken between two toggles into phase 1 at least 1.3 us apart, the second chosen where vout is nearest its starting value, with the input energy corrected for the energy stored at vout. With no load the stage stops toggling after the wake and vout rests about 20 mV above the threshold, so the idle current is the comparator's and the leakage.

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
| Comparator | regulation threshold above inn (mV) | 16.8 | 11.2 | 22.7 | 15 by design |
| Comparator | check threshold relative to inn (mV) | -17.9 | -18.2 | -5.4 | about 30 under the regulation threshold |
| Comparator | energy per decision (fJ) | 277 | 209 | 343 | at most 250 at tt |
| Comparator | clock to request, 20 mV overdrive (ns) | 4.2 | 7.3 | 3.4 | at most 1.5 at ss_cold |
| Comparator | clock to above, 20 mV over the check threshold (ns) | 5.1 | 8.9 | 4.0 | within the 10 ns clock-high phase |
| Soft-start | ramp time constant (us) | 0.36 | 0.43 | 0.29 | about 0.33 |

The stage figures come from `signoff run signoff/railsc_stage.toml` in the CI run on commit a09c70e, on the extracted stage at 1.7 V and 400 uA. The others come from `signoff sim signoff/railsc.toml BENCH --corner CORNER --samples 0` on commit 393f951, schematics with estimated wire loads loading the extracted stage. Over 8 mismatch samples at tt (`--samples 8`, same commit), the regulation threshold lies between 15.8 and 25.6 mV above inn (sigma 3.9 mV) and the check threshold between -19.9 and -9.5 mV (sigma 3.6 mV). The comparator misses its energy and speed budgets and the drawn stage its gate-energy budget, as doc/design_notes.md records and signoff/pending lists. The loop still regulates at every corner, because an undecided cycle counts as no toggle and the next decision sees more overdrive.

The block benches were also run at the crossings of the ranges (slow and cold, fast and hot at low supply, and passives against transistors). doc/crossings.md gives every figure with its command.

## Layout

![Drawn power stage](railsc_stage_layout.png)

C1 and C2 are the two 5 x 11 arrays of 30 x 30 um MIM units on the left, each column strapped straight down to its switch. The decoupling MIM (vout to vss) is the 6 x 12 array on the right, over the PMOS decoupling gates (vout to vin). The switches and their driver chains lie in one strip along the lower edge, each group in its own tap ring, with S3 in a p-well inside deep n-well. The ports p1, p2, vout, vin and vss are labelled on the metal 4 rails at the bottom. `make layout` draws build/layout/railsc_stage.gds from layout/railsc_stage.tcl, and `make layout-png` writes this picture. The layout has zero DRC errors and matches its schematic in LVS.

## Limits of use

- The clock must keep running while en is high. pgood stays high if the clock stops, but the rail then collapses under load, because no decision is made.
- The reference is expected through a source impedance of about 10 kohm. A much higher impedance slows the ramp and lets the check decisions kick the reference further (up to 20 mV at ff_hot with 100 kohm in bench comparator).
- At light load the first check after the wake adds one packet, a step of up to about 40 mV, which the load then discharges.

## Wake and regulation at tt

![vout and phase 1 at tt, 200 uA](railsc_tt.png)

The plot is written by `make main` (railsc/main.py) from one run of the regulation bench at tt, 1.8 V and 200 uA, with the stage extracted, on commit a09c70e.
