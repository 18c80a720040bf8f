Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and read only
the specification, the plan, the locked limits and the tool notes. Each finding was shown with a
failing case worked by hand, and each was fixed in the plan before any circuit was drawn. No limit
was eased. The table gives the finding, its severity, the fix and the test or run that now covers it.
Rows marked *pending* name a covering run that exists but has not yet passed at every corner, or a
part that is not built yet; signoff/pending lists each of them with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ss_hot, 1.2 V of swing into 80 to 100 ohm takes the drain to 0.5 V while the gate dips
       with it, so the common-gate source falls below 0.1 V and both devices leave saturation.
     - high
     - Load line of about 60 ohm (55 ohm as built), a drain-minimum budget, common-gate source
       near 0.6 V (0.7 V as built), k of 0.1 to 0.15.
     - compression at ss_hot and ss_cold (rows p1db, pae), printing drain_min_v and lv_vds_min_v.
       *pending* at the slow corners.
   * - R2
     - A fixed staircase from -8 to -2 dBm is off centre at tt and already compressed at ff_cold,
       so no P1dB is printed where stress is worst.
     - high
     - Coarse pass of ten 30 ns levels locates P1dB, and the seven steps are placed around it by
       alterparam.
     - compression at every corner prints first_step_offset_db and last_step_offset_db (-3.26 and
       +2.74 at tt); measurement test with P1dB 1.7 dB off centre
       (tests/test_compression.py).
   * - R3
     - Rail ripple on vdd_drv reaches the power-stage gate through a plain coupling capacitor,
       giving 4.2 %/% of supply sensitivity.
     - high
     - High-pass T interstage whose shunt coil holds the middle node at vss below RF.
     - supply at every corner, printing pa_gate_ripple_10mhz (2.8 mV per volt at tt).
   * - R4
     - A shunt capacitor of several times Cgs plus Cgd gives k of 0.05, and the feedback costs more
       gain than budgeted.
     - high
     - Shunt capacitor of about Cgd / k less 0.2 Cgs, 3 dB budgeted for feedback, longer driver
       channel, 18.5 dB target at tt.
     - sparams prints cg_ratio_drv and cg_ratio_pa (0.13 and 0.14 at tt); row gain at ss_hot;
       stress (vdg_ratio 0.83 at tt).
   * - R5
     - Settling judged against its own window reads a 40 ns tail as 52 ns and a 500 ns tail as 0.
     - medium
     - Exponential fit to the per-period mean rail current of each step, time to 2 % of the fit's
       final value.
     - measurement tests with 10, 40 and 500 ns tails (tests/test_compression.py); row
       bias_settling at every corner.
   * - R6
     - No sweep point at 1.95 GHz, so gain reads about 0.4 dB low on tuned networks.
     - medium
     - A single .sp point at 1.95 GHz gives gain_db.
     - sparams; gain_db (20.0 dB) agrees with the compression reference gain (19.98 dB) at tt.
   * - R7
     - A transient that aborts early leaves a consistent raw file that still brackets P1dB.
     - medium
     - The measurement refuses truncated records and records that end short of the stop time.
     - measurement tests with a truncated and a clean but short raw file (tests/test_raw.py). The
       model bench's own abort check is *pending* with the model.
   * - R8
     - With the reference dead, quiescent power reads near 0 and passes, mismatch samples included.
     - medium
     - idle prints startup_ns and pq_mw only with the reference current at least 10 uA.
     - idle at every corner and over 20 mismatch samples; the planted start-up fault
       (tests/faults/startup_pullup_gate.patch) is caught by row startup.
   * - R9
     - The planned benches add up to about 107 CPU-minutes before extraction.
     - medium
     - Stress uses the reference level and three steps per copy, idle stops at 3.5 us, 110
       CPU-minute budget.
     - a whole signoff run on the schematic, with CPU per bench in the README. Quoting it again on
       the extracted core is *pending* with the layout.
