# Gate energy of the drawn stage

The stage's gate energy is the charge that vin supplies in one full period to the switch gates g1 to g7 and to the internal nets of the seven driver chains, times vin. Bench `stage` measures it with every plate held on its ideal waveform, so that vin feeds the drivers alone, and prints it as egate_pj. The architecture budgets 2 pJ.

Note that the figure depends on the supply. `signoff sim signoff/railsc.toml stage --corner CORNER --samples 0` runs at the corner's own supply (1.8, 1.7 and 1.9 V), while `signoff run signoff/railsc_stage.toml` runs the stage at 1.7 V and 400 uA at every corner for its full_rate_output row. On the drawn stage as first committed, the two give 2.39 and 2.10 pJ at tt.

## Where the extra energy sits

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

## Attempts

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

## What remains

The 2 pJ budget now holds at ss_cold (1.945 pJ). At 1.7 V it is missed by 0.02 pJ at tt and 0.13 pJ at ff_hot, and at the corners' own supply tt reads 2.29 pJ and ff_hot 2.72 pJ. The efficiency at 300 uA is 69.65% against the 70% stretch row. The remaining wiring is about 130 fF. Each first-stage output still carries about 6 fF, about two thirds of it inside the driver cells (gate rows, bar and poly contacts at both ends of each finger, and the drain straps), and S2's gate still carries 21 fF. The two attempts saved about 3.8 fJ per fF of wiring at ff_hot and 1.7 V, so meeting 2 pJ there this way would take about 35 fF less.

The other whole-circuit rows (regulation, wake, load step, idle and shutdown), the mismatch runs, the model bench and the crossings were not rerun on this layout.
