Design review
=============

The Railsc architecture was reviewed against the specification before design
began. Each finding below has a failing case, a fix in the architecture and
the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Idle at tt and shutdown at ff_hot with clk running. Sequencer registers
       that still see clk draw about 41 fJ a cycle each, about 13 uA at 50 MHz
       when enabled and 2.4 uA in shutdown.
     - fails idle_current and shutdown_current
     - Every register, the synchroniser included, is clocked through one
       sky130_fd_sc_hd__and3b_1 of clk, en and not pgood. pgood is registered
       on the falling edge. Three synchroniser stages, the first with its input
       tied high.
     - Benches ``shutdown`` and ``idle`` (rows shutdown_current and
       idle_current) with the sequencer as its Yosys netlist on the kit's
       transistor-level cells. Bench ``sequencer`` (row sequencer_bench)
       counts every gated clock edge in shutdown and after pgood.
   * - R2
     - Idle at tt. A plain StrongARM with a 7.6 um2 input pair costs 330 to
       420 fJ a decision, 9 to 12 uA at 50 MHz.
     - fails idle_current
     - Charge-limited tail, 250 fJ a decision, 13 mV of 3 sigma offset.
     - Bench ``comparator`` (energy per decision at tt, threshold over 8
       mismatch samples with ``--samples 8``), rows idle_current and
       wake_mismatch.
   * - R3
     - Efficiency at 300 uA, tt. Bottom-plate loss of 3% of C1 on b1 and b2
       is 17 uW, not 5 uW.
     - false budget
     - At most 1.2% of C1 on each of b1 and b2, nothing drawn under the
       flying-capacitor arrays.
     - Bench ``stage`` prints Cb1 and Cb2 as a share of C1 from the
       extracted stage (0.72 to 0.90% over the corners in
       ``signoff run signoff/railsc_stage.toml``); row efficiency_300u on the
       extracted stage. Bench ``model`` reads them for its bottom-plate term
       (rows model_efficiency and model_agreement).
   * - R4
     - vout_mean at 10 uA, 1.9 V, ff_hot. Charge-sharing steps of 54 and
       36 mV with 300 pF of decoupling put the mean near 548 mV.
     - near-miss of vout_mean
     - At least 500 pF of on-chip decoupling.
     - Row vout_mean at 10 uA and 1.9 V at ff_hot (bench ``regulation``), row
       vout_mean_mismatch.
   * - R5
     - CI time. One 12 us stop time for every deck takes over 28 minutes.
     - false budget
     - Each deck stops as soon as its figure is made.
     - Every bench prints its CPU time as ``cpu_s``; CI prints its wall time,
       and the README records both.
   * - R6
     - LVS of the drawn stage. S3's well diodes in the schematic have no
       extracted device.
     - breaks LVS of the drawn core
     - The schematic leaves the two junctions out and ties S3's p-well to
       vout and its deep n-well to vin.
     - LVS of the drawn stage in signoff/railsc_stage.toml (kind analog),
       which matches with the junctions left out.

Review of the first cut
-----------------------

The landed first cut was read and run against the plan. These findings
changed the sequencer, the comparator, the measurements and the CI plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Wake at ss_cold, 400 uA, 1.7 V. The rail settles near 502 mV, under
       the regulation threshold, so no decision reads above and pgood stays
       low 3.9 us after en.
     - pgood fails in regulation
     - pgood comes from check decisions at a threshold about 30 mV lower
       (R11).
     - Rows pgood_in_regulation and pgood_vout_min of signoff/railsc.toml:
       bench ``wake`` at 400 uA and 1.7 V, every corner, at -20 and 85 C.
   * - R8
     - CI time. ``.tran 50p`` caps every deck's internal step at 50 ps, so
       a 4 us run takes at least 80,000 points.
     - CI over 30 minutes once the stage is extracted
     - Each deck's step cap is chosen by a recorded comparison with the
       50 ps run at tt.
     - The comparison in doc/design_notes.md; every run prints ``cpu_s``,
       and the README records the CI times.
   * - R9
     - Efficiency at 300 uA, tt. The window held whole processor cycles but
       ended at another vout, so the stored energy changed across it and the
       figure moved by up to 1.6 points with the window.
     - measurement error near a limit
     - The window runs between toggles into phase 1, at least 1.3 us apart,
       ends where vout is nearest its starting value, and the input energy
       is corrected for the change of energy stored at vout.
     - Tests of ``measure.efficiency`` with records whose stored energy
       rises and falls across the window; row efficiency_300u.
   * - R10
     - Idle at tt. The current was averaged over 0.5 us just after pgood,
       which may hold no toggle.
     - measurement may read low
     - The average is taken over whole toggle cycles after the rail has
       settled.
     - Bench ``idle`` (row idle_current) and the tests of its measurement.
   * - R11
     - A pgood check from ss_bypass on reads above while ref is still low,
       and a check that requests no packet lets vout fall by a spike.
     - pgood false, or regulation 30 mV low
     - Single check decisions, one in four cycles, from the eighth cycle
       after ss_bypass. The lower threshold comes from extra input width on
       the inn side that the check switches in. Every other decision
       regulates.
     - Rows pgood_in_regulation and pgood_vout_min (least vout after pgood
       at least 475 mV).
   * - R12
     - pgood waits for a decision above the regulation threshold, which the
       stage at full rate may not reach with a +13 mV offset or slow silicon
       at 85 C.
     - pgood fails for part of the slow parts
     - The check threshold of R11.
     - Row pgood_in_regulation at every corner at -20 and 85 C; the
       comparator bench prints both thresholds.
   * - R13
     - A faster comparator as the only mend of R7 costs energy on every
       decision, and idle has room for about 318 fJ a decision.
     - fails idle_current
     - The guarded check first. The comparator's energy per decision at tt
       stays within 318 fJ.
     - Bench ``comparator`` (``energy_fj`` at tt); row idle_current.
   * - R14
     - Extraction turns every finger into a device, so 256 decoupling
       fingers would make each whole-circuit point about 2.8 times slower.
     - CI over 30 minutes
     - The decoupling is drawn in few wide fingers, and the schematic
       matches it.
     - ``cpu_s`` of the extracted runs; CI time in the README.
   * - R15
     - A tap ring strapped to its sources but not to vss passes LVS, because
       every p-tap joins the one substrate node.
     - silent open, weak or dead stage
     - Each tap ring has its own metal strap. ``make layout-check`` extracts
       a check copy with the substrate cut under the NMOS rings and runs LVS
       on it.
     - ``make layout-check``, part of ``make all`` in CI. A trial copy with
       the S5 ring's strap removed failed it while the ordinary extraction
       still matched.
   * - R16
     - Wake at ss_cold, 400 uA and 1.7 V with a threshold offset of up to
       +13 mV. Ripple lifts the sampled vout only about 5 mV over a mean of
       515 mV, so every decision reads below and pgood never rises although
       the rail is in regulation. No row looked at pgood.
     - pgood fails in regulation
     - As R11.
     - As R7.
   * - R17
     - Efficiency at 300 uA. Input charge arrives in packets of about 11 pC,
       one per toggle into phase 1, so a window of whole processor cycles can
       miss most of one packet. At a true 58% that reads 60.2% and passes.
     - measurement error near a limit
     - As R9.
     - As R9.

Review of the drawn stage, the model and the light-load plan
------------------------------------------------------------

The plan for the light-load mode and the drawn blocks was reviewed against
the landed circuit before either was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Efficiency at 10 uA, tt, 1.8 V. The model booked every decision at
       the energy of a 20 mV decision, 50 million a second, while a decision
       that reads above by a wide margin costs less, so its light-load curve
       (25% at 10 uA) was not the transistors' (29.4%), and nothing compared
       them there.
     - model wrong at light load
     - The comparator bench measures the energy of a decision that reads
       above at the light-load overdrive and of a request, the light-load
       bench measures the mode's energy, engagement and interval, and the
       model counts decisions a second from the share of time at each rate.
     - Row model_agreement_10u (bench ``model`` at tt, the whole circuit at
       10 uA against the model); ``test_decision_rate_*`` and
       ``test_control_power_*`` in tests/test_model.py.
   * - R19
     - efficiency_10u and idle_current_light with the light-load mode. The
       first budget booked 0.7 uW for toggles where the transistors show
       1.3 uW, and left out the comparator's clock pins, whose 15 fF would
       cost vin 49 fJ a decision if the divider drove them.
     - false budget
     - The clock pins stay on the pad clock, and the divided enable
       (decide) gates the run side of the comparator's clock gate. The
       comparator's budget is 150 fJ from vin for a decision that reads
       above. The datasheet gives the clk pin's capacitance.
     - Bench ``comparator`` (``energy_above_fj`` with the clock from a pad
       source through 100 ohm), bench ``lightload`` (``energy_fj`` with the
       comparator's clock gate as its load), rows efficiency_10u and
       idle_current_light; bench ``efficiency`` prints ``clk_pin_ff``.
   * - R20
     - LVS of the drawn comparator. The pair and its dummies have their body
       on common, the check fingers on xsource and the parked dummies on vin.
       Interleaved in one row they fall into one n-well, which either fails
       LVS or, tied to vin, slows the check decision at ss_cold past the
       falling clock edge.
     - breaks LVS, or pgood fails at ss_cold
     - One n-well per body net, at least 1.27 um apart, as the plan for the
       drawn comparator gives it.
     - LVS in signoff/railsc_comparator.toml, with the pair in one ABBA
       group on its own common well, the check fingers in two xsource wells
       beside it and the parked dummies in the vin well, and the planted
       layout fault comparator_centroid, caught by LVS there. pgood at
       ss_cold on the extracted comparator is not met: the whole circuit
       still simulates the comparator's schematic, because on the extracted
       netlist the check search finds no flip at ss_cold
       (layout:comparator_adopted in signoff/pending).
   * - R21
     - pgood at ss_cold, 400 uA, 1.7 V with the comparator drawn. Long
       integration nodes add 3 to 5 fF to nodes of about 20 fF, so the check
       decision slows past the falling edge where pgood samples above.
     - pgood fails at ss_cold
     - xp and xn span only the pair's group, and the drawn comparator's own
       row holds the check clock-to-above under 9.5 ns at ss_cold.
     - Row check_clock_to_above of signoff/railsc_comparator.toml on the
       extracted comparator: 6.80 and 6.28 ns at tt and ff_hot, and not
       printed at ss_cold, where the check search finds no flip, so the row
       stands in signoff/pending. xp and xn span only the pair's group but
       carry 5.6 and 5.3 fF. pgood_in_regulation and flow_setup_slack still
       run on the comparator's schematic.
   * - R22
     - CI time with the light-load rows. Efficiency decks of 14, 9 and 6 us,
       the idle row, and the agreement at 10 and 30 uA at every corner add
       1,300 to 2,400 CPU seconds.
     - false budget
     - Each light-load efficiency deck stops at the first toggle into phase 1
       at least 1.3 us after its window opens, with the stored energy
       corrected; the agreement at 10 uA runs at tt only; the idle row shares
       the idle deck.
     - ``cpu_s`` of every run; the total CPU time of ``.ci/run`` in the
       README.
   * - R23
     - Load step with the light-load mode on. A fixed step time falls at a
       different phase of the divided clock at each corner, so the bench can
       miss a step just after a slow decision. A mode that engaged after
       fewer than five decisions would also engage at 400 uA between packets.
     - undershoot may read low; the mean at 400 uA may fall
     - The mode engages after eight decisions in a row that request nothing.
       Bench ``loadstep`` waits for the divided enable and puts the step on
       the falling clock edge after that slow decision, and prints the
       interval in force (``interval_ns``) and the time from the decision to
       the step (``step_after_decision_ns``).
     - Rows undershoot and loop_settles at every corner; row light_engage
       (bench ``lightload``, eight decisions at every corner); row vout_mean
       at 400 uA and 1.7 V.
   * - R24
     - Planted faults. The reversed S2 taper moved model_efficiency by 0.01
       point and is caught by dead_time_21 instead, so no circuit fault moved
       a figure of the model.
     - a requirement of the specification unmet
     - A slip in the light-load block that leaves the decision rate at the
       full clock, planted as a patch.
     - Fault mode_stuck in signoff/railsc.toml, caught by row
       model_efficiency_10u.
