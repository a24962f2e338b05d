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
       transistor-level cells. The sequencer bench that counts register clock
       edges is still to come.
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
     - Bench ``stage`` prints Cb1 and Cb2 as a share of C1 from the schematic
       with its estimated plate and wire loads. The figure from the extracted
       stage and the model's bottom-plate term come with the drawn stage and
       the model.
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
     - The schematic follows the fix. LVS of the drawn stage comes with its
       layout, in a configuration of kind analog.
