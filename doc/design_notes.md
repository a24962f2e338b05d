# Design notes

Each entry is a failure met during design, with its cause and fix, or an attempt at a budget that is still missed. Figures come from `signoff sim signoff/railsc.toml BENCH --corner CORNER` on the schematics with estimated wire loads, as named in each entry.

## Power stage

The switch widths were shared out from measured sensitivities of Ro at ss_cold against gate energy at tt, which gives S2 the largest share because its source and drain sit near 1.1 V with its body at vin. Bench `stage` gives, at tt, ss_cold and ff_hot: Ro at 25 MHz and 300 uA of 108, 124 and 113 ohm (budget 130 at ss_cold), Cb1 and Cb2 of 0.70, 0.62 and 0.78% of C1 (budget 1.2%), 582, 557 and 582 pF of on-chip output capacitance, and a driver skew of 92, 109 and 85 ps.

- The first bench printed every `meas` result as a figure. Means, gate charge and driver delays are now taken with `integ` on saved vectors.
- Driver delays taken in a time window were up to 80 ps off, because the window edge fell between time points. Each delay is now the lag of a switch behind its phase input summed over four whole periods.
- Delays taken from the gate-energy run were distorted, because the held plates step in the dead time and kick the S1 and S2 gates through their overlap capacitance. They now come from the free-running 25 MHz run.
- The 25 MHz run settled for only 80 ns at first and read Ro 5 ohm low at ss_cold (124.3 against 129.3 ohm settled). It now settles for 400 ns.
- pfet_01v8 at L = 0.15 um leaks about 27 nA/um at ff and 85 C with 1.9 V across it, against 75 pA/um at 0.18 um. Driver PMOS are drawn at 0.18 um. S1 and S2 keep 0.15 um, because the off S3 limits the path from vin to vout.

Gate energy of switches and drivers, budget 2 pJ per full period:

| Attempt | Change | egate_pj at tt | ro_ohm at ss_cold |
|---|---|---|---|
| 1 | first cut, S1 at L = 0.18 um, last driver stage taper 3.5, Wp/Wn 2 | 2.26 | 120 (80 ns settle) |
| 2 | S1 at L = 0.15 um, Wp/Wn 1.6, last stage taper 4.5 | 2.07 | 120 (80 ns settle) |
| 3 | widths shared out again from measured sensitivities, last stages 5 (PMOS switches) and 6.5 (NMOS switches), every switch 6% wider after the settling fix | 1.95 | 123.8 |

The budget holds at tt (1.95 pJ) and ss_cold (1.64 pJ) and is missed at ff_hot (2.33 pJ), because gate energy scales with the square of the 1.9 V supply and the ff gate charge is higher. Meeting 2 pJ there needs about 15% less switch width, which puts Ro at ss_cold above 130 ohm. The budget comes from the Railsc architecture, not from a row of the specification, and the model will carry the figure of each corner.

## Clock generator

The clock generator was designed against a stand-in of the stage's driver chains. Bench `clkgen` now loads it with the real stage, and the dead time at the switch gates is 0.90 and 0.89 ns at tt, 1.19 and 1.19 ns at ss_cold and 0.73 and 0.72 ns at ff_hot in the two directions, against 0.5 to 1.5 ns, with a driver skew of 0.09, 0.12 and 0.07 ns.

- The first cut leaked 329 nA at ff_hot in shutdown, mostly through its output buffers. pfet_01v8 at L = 0.15 um leaks about 48 nA/um at ff_hot with the full supply across it, against about 2 pA/um at 0.25 um. Every PMOS of the block is drawn at 0.25 um, which brought the leakage to 0.32 nA.
- The longer PMOS pushed the dead time at ss_cold to 1.29 ns. The delay chain's length was cut from 0.5 to 0.45 um, which gives 0.71 to 1.17 ns over the corners.
- ngspice stopped with "timestep too small" at the last req edge when the largest step equalled the 20 ps grid of the edge times. The bench caps the step at 19 ps.
- A failed measurement once left `toggle_errors` printed as 0 from an earlier value. Every figure is computed into a new name, and the dead-time figures are printed only when all 18 gate edges were found.

## Comparator

The comparator is a PMOS-input StrongARM with every device at L = 0.6 um, a 10 x 10 um MIM tail capacitor recharged to vin while clk is low, equalised integration nodes and a NAND output latch. Bench `comparator` gives a threshold of 15.8 mV above inn at tt, 11.2 mV at ss_cold and 20.9 mV at ff_hot. Over 8 mismatch samples at tt (`--samples 8`) the threshold lies between 10.5 and 20.2 mV, with a sigma of 3.7 mV.

- The first cut reset the integration nodes to vss and never regenerated within the clock-high phase, even at tt. pfet_01v8 at L = 0.6 um has a threshold near 1.0 V at tt and 1.1 V at ss and -20 C, so with inputs at 0.5 V the pair has at most 0.3 V of overdrive (0.1 V at ss_cold), and the latch PMOS need the integration nodes a threshold above vss. The integration nodes are now equalised instead of grounded, the pair's well is tied to its common source, the latch PMOS wells to their sources, and the tail capacitor was enlarged.
- Output inverters with 2 um PMOS loaded the latch outputs and slowed regeneration. They are now minimum size.
- A second transient for the step pattern restarted the reference's 100 kohm and 3 pF network, so inn was up to 5 mV off and the 1 mV decisions went the wrong way. The pattern now runs in the same transient as the ramp, with stop, alter and resume.
- Kickback leaves ref 2.2 mV low at the sampling edge at tt. The threshold is measured against the inn pin, so it includes this.

Energy per decision at tt, budget 250 fJ:

| Attempt | Change | energy_fj |
|---|---|---|
| 1 | 3 um tail switch, 16 x 16 um tail capacitor, output inverters with 2 um PMOS | 319.2 |
| 2 | minimum output logic, 2 um tail switch, 12 x 12 um tail capacitor | 275.0 |
| 3 | 10 x 10 um tail capacitor, minimum equaliser, one more pair finger | 264.4 |

At attempt 2 the energy split about 107 fJ for the clock gate and reset delay, 102 fJ for the tail charge and 67 fJ for the output logic.

Clock to request at 20 mV overdrive at ss_cold, budget 1.5 ns: 6.01 ns (3 um tail switch), 6.66 ns (6 um tail switch, wider latch) and 7.12 ns (the design). Decision delay at 1 mV overdrive at ss_cold, budget 5 ns: the decision above the threshold does not finish while clk is high in attempt 1 or in the design, and the 5 mV decisions take 8.7 ns (below) and 11.6 ns (above).

These three budgets are not met with every device at L = 0.6 um, because the pair has about 0.1 V of overdrive at ss_cold and every PMOS of the clock and output logic is slow. The loop still regulates, since an undecided cycle counts as no toggle and the next cycle sees more overdrive. Minimum-length clock and output logic, with L = 0.6 um kept in the pair and the latch, is the next change to try.

## Whole circuit

- The first wake run held vout near 455 mV at 200 uA with 0.7 mA drawn from vin. The processor load drew 1.42 mA, because an ngspice pulse with a zero pulse width keeps the peak until the stop time. The spike now has a 1 ps top.
- Verilator's d_cosim shim takes the vectors on the instance line with the highest bit first, so the first sequencer run never left reset. The instance in bench/seq_cosim.inc lists the bits from the highest down.
- A comment beginning with "Verilator" was read by Verilator as a pragma and stopped the build. The comment was reworded.
