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
     - a whole .ci/run on the extracted core (27.6 CPU-minutes), with CPU per bench in the README.

Review of the first cut
-----------------------

The first-cut amplifier was reviewed from its netlists, testbenches and waveforms at the four
corners, with short diagnostic simulations on copies, and every figure of the sparams and
compression benches was recomputed from the same raw and Touchstone files by separate code. The
recomputed figures agreed within 0.001 dB, 0.001 % of PAE and 0.001 % of mu. The findings below
are what failed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R10
     - At ss_hot the uncascoded cg_bias source had 76 mV across it against a VDSAT of 160 mV, so
       cg_bias followed the rail by 0.64 V/V and supply sensitivity read 0.597 %/% (0.356 at
       ss_cold).
     - high
     - The source now feeds the drain of the hv replica near 1 V, and a pmos follower loop sets
       cg_bias through a 10 kohm and 10 pF filter (bias_mirror, cg_bias generator).
     - supply at every corner (row supply_sensitivity); idle prints cg_source_spare_v; the
       schematic-only bench bias_headroom (crossings/crossings.toml) prints VDS less VDSAT of
       the source from the device.
   * - R11
     - At ss_hot P1dB was 7.33 dBm, limited by the lv knee at the current peak because the hv
       gate-source voltage rose 0.40 V.
     - high
     - Common-gate devices at half density (3.125 uA/um), feedback networks and loads retuned, a
       1 pF capacitor on the power stage's mid node for the lv crest.
     - compression at every corner (rows p1db, pae, lv_vds_peak), printing lv_vds_min_v and
       hv_vgs_rise_v.
   * - R12
     - With 0.1 to 0.2 nH between the amplifier's vss and the port ground, mu fell to 0.52 at tt.
     - high
     - Smaller output bleed resistor (500 ohm) and retuned feedback damping. 0.2 nH is not
       tolerated yet. On the extracted core mu stays above 1 up to 20 pH at every corner (40 pH
       before the power stage was changed for IMD3), which the README states, and the case is
       listed in signoff/pending.
     - sparams at every corner prints mu_min_gnd100p and mu_min_gnd200p beside the locked mu_min.
   * - R13
     - mu_min sat at 0.1 GHz, set by the output bleed, and hid the in-band margin.
     - medium
     - The in-band minimum is reported separately.
     - sparams prints mu_band_min and its frequency (1.7 to 2.2 GHz); measurement test
       tests/test_rf_ground.py.
   * - R14
     - At 3f0 the driver's common-gate gate moved 104 degrees from its drain, so the harmonic did
       not return as negative feedback.
     - medium
     - Damping resistors cut to under half the shunt arm's reactance at 3f0 (3.5 and 1.2 ohm).
     - sparams prints the gate-to-drain ratio and phase at f0, 2f0 and 3f0 (60 and 20 degrees at
       3f0 at tt on the schematic).
   * - R15
     - The lv drain-source voltage reached 1.28 V at ss_cold on the overdrive step, and slow and
       cold at 2.2 V was not run.
     - medium
     - Crossings run outside CI.
     - ``make crossings`` writes doc/crossings.rst, with the lv peak over every step of the sweep.
   * - R16
     - The power-stage replica ran at 0.56 V of drain-source voltage against the RF device's
       0.69 V, an 8 % systematic error.
     - medium
     - Each replica is one finger of its RF device under an hv cascode gated by cg_bias, with a
       follower to its gate.
     - idle prints pa_mirror_ratio and drv_mirror_ratio (99.5 and 59.8 at tt against 100 and 60);
       row quiescent_power_mismatch.
   * - R17
     - imd3 counted whole envelope periods back from the end, so a record whose length is a
       multiple of 400 ns included the start-up transient.
     - medium
     - A settling interval (default 400 ns) is left out, and a record whose last two envelope
       periods differ by more than 0.2 dB is refused.
     - tests/test_imd3.py: a record with a 100 ns start-up transient that moves the answer by
       6.4 dB when counted, and a record still growing, which must fail.
   * - R18
     - sparams accepted a sweep file cut at a line boundary (0.1 to 0.87 GHz).
     - medium
     - Every sweep must span 0.1 to 10 GHz at 50 points a decade, and no figure is printed before
       every input is read.
     - tests/test_rf.py: a sweep cut at 0.87 GHz and a thinned sweep, which must fail with no
       output; tests/test_rf_ground.py for the ground-return sweeps.
   * - R19
     - The 10 ps maximum step moved P1dB at ss_hot by 0.07 dB against 2.5 ps.
     - low
     - The fine pass runs at a 5 ps maximum step.
     - Halving the step at ss_hot moved P1dB by 0.05 dB from 10 to 5 ps (recorded in the design
       notes).

Review of the second cut
------------------------

The changed plan (new cg_bias generator, cascoded replicas, half-density common-gate devices,
retuned feedback networks and loads) was reviewed before the core was drawn again by a reviewer who
had no part in it and read only the specification and that plan. The reviewer checked numbers with
small decks of its own on the kit's models. The findings and what was done with each are below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N1
     - At ss, 1.8 V, -40 C the cg_bias loop needs cg_loop within about 40 mV of the rail, and the
       higher reference current of low-resistance passives (22 to 49 %) or a 3-sigma offset of
       xm4 opens the loop, so cg_bias follows the rail.
     - medium
     - None yet. On the amplifier the loop keeps 73 mV at ss_cold and 109 mV at ss_hot, and opens
       at ss, 1.8 V with bcs passives at 85 C and at -40 C (98, 64 and 34 mV before the reference
       took its rsil half). The case is listed in signoff/pending. A lower stack would cost P1dB
       at ss_hot, which has 0.56 dB of margin.
     - bias_headroom (crossings/crossings.toml, schematic) prints loop_headroom_v and
       follower_ua at every corner and passive crossing; supply at the crossings in
       doc/crossings.rst.
   * - N2
     - One-finger replicas move the stage currents by about 6 % per sigma, and gain at ss_cold had
       0.2 dB of margin, so about 1.2 sigma misses 14 dB there.
     - high
     - Replicas of four power fingers and two driver fingers, and the reference current 10 %
       higher. A 20-sample run at ss_cold now reads 14.44 to 17.38 dB on the schematic.
     - ``signoff sim signoff/bitkeel.toml sparams --corner ss_cold --samples 20``, run outside CI
       and recorded in the design notes; row gain at ss_cold.
   * - N3
     - While the replica loop starts, the power-stage gate follows cg_bias ahead of the loop, and
       the stage current overshoots to about 2.3 times its final value for up to 0.5 us.
     - low
     - None. No lv device exceeds its rating during the overshoot, and the start-up row holds.
     - idle prints iq_pa_peak_ma and iq_drv_peak_ma beside startup_ns at every corner.
   * - N4
     - cg_bias is sourced only through the follower's pull-up resistor, so the common-gate gates
       settle within 2 % about 2.1 us after the ramp at ss_cold.
     - low
     - None. The power-stage current, which the start-up row judges, settles first.
     - idle prints cg_pa_settle_ns and cg_drv_settle_ns at every corner.
   * - N5
     - The 10 pF, 1.2 ohm power-stage arm has 2.7 ohm of reactance at 3f0, so 0.1 nH of wiring in
       the arm turns its phase at 3f0 from -66 to +39 degrees, and no bench holds that inductance.
     - medium
     - None yet. Magic extracts no inductance, and no bench can place a coil in series inside the
       arm without changing the product. Listed in signoff/pending.
     - none yet; listed as arm_inductance in signoff/pending.

Review of the envelope model
----------------------------

The model, its fit, the model bench and its planted fault were reviewed before the model rows were
judged, by a reviewer who had no part in them and read only the specification and a description of
the model as planned. The reviewer worked each failing case with a small numpy model of a class-AB
stage of its own, so the sizes below are those of that toy, not of the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - A bias that follows the 5 MHz envelope with a lag of tens of ns makes the two products
       unequal. In the toy the circuit read -24.9 dBc on its worse side while the memoryless model
       fitted to it read -29.4 dBc on both.
     - high
     - The extracted amplifier's own two-tone transient runs at the model's level at tt and
       ss_hot, and its IMD3 stands beside the model's in the datasheet with the difference.
     - ``make twotone-transistor`` and ``make twotone-transistor CORNER=ss_hot`` (outside CI),
       figures in the datasheet, section Linearity.
   * - M2
     - A 30 ns coarse level read 10 to 30 ns after its step misses part of a slow bias change, and
       the toy put p1db_error_db at +0.63 dB with a 20 ns bias time constant.
     - high
     - None needed on this circuit. The supply current settles in 5.5 to 6 ns (settle_ns), and the
       coarse and fine gains agree within 0.05 dB at the same input at tt (19.84 and 19.89 dB at
       -11.1 dBm). The coarse phase reads up to 2 degrees low, which the fit takes in.
     - model at tt and ss_hot (row model_p1db_agreement, -0.07 and -0.06 dB); compression
       prints settle_ns at every corner.
   * - M3
     - A small-signal phase near 180 degrees wraps within the levels and would be fitted as a
       358 degree swing, giving a false IMD3.
     - medium
     - The phases are unwrapped before the grid is interpolated.
     - tests/test_fit.py (phase across 180 degrees).
   * - M4
     - The two-tone level follows the model's P1dB, which is checked against the transistors only
       at tt and ss_hot, and IMD3 moves by 2 to 6 dB per dB of level near there.
     - medium
     - The level stays on the model's P1dB as planned, and p1db_error_db is printed at every
       corner. A search that misses its level within 0.01 dB fails the bench.
     - model at every corner (p1db_error_db printed); tests/test_model.py (level search).
   * - M5
     - The coarse pass ends at 0 dBm, so a corner or fault with its input P1dB near 0 dBm leaves
       the fit no room above P1dB, and a stretch level above the held output stops the bench.
     - medium
     - The input P1dB lies between -11 and -5.5 dBm at every corner, and the fit stops 4.5 dB
       above it. A stretch level out of reach now leaves imd3_p1db_dbc unprinted with its reason,
       while every other figure is printed. The coarse pass is not extended.
     - tests/test_model.py (level above the held output); model on the planted fault at every
       corner.
   * - M6
     - A replica slip that rescales the gain may leave IMD3 against the circuit's own P1dB unmoved,
       so the fault would be caught by the gain row, not by the model.
     - medium
     - The faulted copy was run on the model bench before the fault was listed (-20.7 dBc at tt).
       In the whole run of the final design it reads -21.6 to -22.9 dBc at the four corners, so
       the imd3 row fails.
     - ``signoff run signoff/bitkeel.toml`` (fault power_replica_eight_fingers, fails spec:imd3).
   * - M7
     - PCHIP over the 2.2 dB coarse steps and linear interpolation over the 1 dB fine steps bias
       p1db_error_db by up to +0.04 dB.
     - low
     - None. The bias is a tenth of the limit.
     - model at tt and ss_hot.
   * - M8
     - The abort check could miss ngspice's messages on its own streams, and a run that writes
       nothing could leave the previous record to be measured.
     - low
     - The check reads the log and both streams without regard to case, and every record is
       removed before the run that writes it.
     - tests/test_model.py (failed run, aborted step in the log, stale record).
   * - M9
     - IMD3 is referred to the mean tone, so unequal tones move it by up to 0.35 dB in the toy.
     - low
     - None. The worse product is taken, and the definition is stated in the datasheet. A
       memoryless model gives equal tones.
     - tests/test_imd3.py (worse side picked with unequal tones).

Review of the changed bias and power stage
------------------------------------------

The split reference resistor (rppd in series with rsil) and the narrower power-stage common-gate
device with its smaller middle-node capacitor were reviewed by a reviewer who had no part in them
and read only the specification and a description of the change. The review came after the change
had been drawn and extracted, not before. The reviewer's currents come from a stand-in beta
multiplier on the kit's models, so they are ratios, and its crest figure is a hand extrapolation.
Each finding was then set against the runs of the design itself.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - The cg_bias loop keeps about 0 mV of headroom at slow, 1.8 V with low-resistance passives,
       at 85 C and -40 C, where the reference current is highest, so cg_bias follows the rail
       there.
     - high
     - None yet. Supply sensitivity at those crossings is 0.23 and 0.27 %/% on the extracted core,
       under the 0.3 limit, and P1dB there is 7.36 and 9.55 dBm. Listed in signoff/pending.
     - bias_headroom and make crossings (doc/crossings.rst); cg_loop_headroom in
       signoff/pending.
   * - B2
     - The replica outputs' pmos cascodes xp7 and xp9 sit 0.014 to 0.027 V short of saturation at
       ss_cold and up to 0.07 V at the low-resistance slow crossings, which can raise the supply
       sensitivity steeply.
     - high
     - None yet. The supply row is met at ss_cold (0.211 %/% extracted, 0.234 schematic) and at
       those crossings (0.23 and 0.27). Listed with cg_loop_headroom in signoff/pending.
     - supply at every corner (row supply_sensitivity) and at the crossings.
   * - B3
     - mu tolerates only 20 pH of ground return, far below a real ground path, and the extraction
       holds no inductance.
     - high
     - None yet. The tolerance is stated in the README and the datasheet and listed as
       ground_return in signoff/pending.
     - sparams prints mu_min_gnd100p and mu_min_gnd200p at every corner; the 20 pH scan is
       recorded in the design notes.
   * - B4
     - The lv crest at slow, 2.2 V, -40 C is not a corner, and its extrapolation reads about
       1.45 V.
     - medium
     - Run at the crossing. It reads 1.295 V at P1dB and 1.370 V on the last overdrive step, 3 dB
       above P1dB. The overdrive figure is listed as crossing_lv_stress.
     - make crossings (ss_cold_2v2 in doc/crossings.rst).
   * - B5
     - The lowest reference current falls at fast devices with high-resistance passives at
       -40 C, outside the corners, where IMD3 could be near its limit.
     - medium
     - Run at the crossing. The reference reads 39.4 uA there, start-up 1311 ns, and no row of
       the crossing benches is missed. The model bench there reads IMD3 -24.75 dBc, which misses
       -25 dBc. It is listed as crossing_imd3 in signoff/pending.
     - make crossings (ff_cold_wcs); ``signoff sim crossings/crossings.toml model --corner
       ff_cold_wcs``.
   * - B6
     - The specification asks for the beta multiplier with an rppd resistor, and half of it is
       now rsil.
     - low
     - The split and its reason are stated in the README, the datasheet and the design notes.
     - none (documentation).
   * - B7
     - The description gave the beta multiplier's units as four 16u/1u devices against one
       4u/1u, a width ratio of 16, not 4.
     - low
     - The description was wrong and the netlist is right: xn2 is 16u in four fingers of 4u
       against xn1 of 4u.
     - iref_ua of 55.5 uA at tt in every bench.

Review of the drawn and extracted amplifier
-------------------------------------------

The extracted amplifier was reviewed from its netlists, the drawn track geometry and a whole
clean-clone run, with short simulations on copies of the extracted netlist at tt. A second check
compared the merged extracted netlist with Magic's own finger-by-finger netlist, and a third
recomputed every figure of the extracted run with separate code, which agreed within 0.002 dB.
The findings below are what failed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R20
     - RF devices written as one instance with ng fingers get the kit's gate resistance, bulk
       resistance and outer fringe once, so the schematic and the merged netlist differ from the
       drawn fingers by 0.8 dB of gain, 0.18 of mu and about 4 dB of P1dB.
     - high
     - Every multi-finger device is written one finger wide with ng=1 and m fingers, in the
       netlists and in layout/merge_fingers.py. The RF devices carry the drawn finger's shared
       diffusion areas. The design was re-centred on this form (see the design notes).
     - tests/test_merge_exact.py runs sparams and idle at tt on Magic's finger-by-finger netlist
       and on the merged one (0.01 dB, 0.005 of mu, 0.1 % of each stage current); every row at
       every corner in signoff/bitkeel.toml.
   * - R21
     - The drawn feedback arms carried about 136 ohm (power) and 200 ohm (driver) of track and
       via resistance, which a capacitance-only extraction cannot see.
     - high
     - Each arm's MIM and damper placed against its gate strap, the gate band lifted on via
       arrays to thick metal, the damper returned to its own stage's sources.
     - bitkeel.wiring on the rc extraction (rows pa_arm and drv_arm_wiring in
       signoff/wiring.toml); the gate-to-drain ratios at f0, 2f0 and 3f0 on the rc netlist at
       every corner (cg_ratio rows).
   * - R22
     - The power stage's source path was about 6 ohm of 3 um metal3 (mid node about 6, drain
       about 2) against a 52 ohm load line.
     - high
     - Sources, middle node and drain on wide thick metal with via arrays, the common-source
       device abutted to its common-gate device.
     - rows pa_source, pa_mid, pa_drain (and the driver's) in signoff/wiring.toml; the merged
       netlist that every row of signoff/bitkeel.toml simulates carries each path's extracted
       resistance in series.
   * - R23
     - The power-stage current in the shared vss return drives the driver's source, a
       two-stage positive-feedback loop, so mu fell below 1 between 20 and 40 pH of return.
     - high
     - Separate ground pins vss_drv and vss_pa, with vss for the bias and the substrate.
     - sparams at every corner with coupled bond wires on each pin and a common coil (rows
       stability_bond in signoff/bitkeel.toml and stability_arm_bond in signoff/wiring.toml).
   * - R24
     - The power-stage current followed the beta multiplier (5.45 mA at tt, 7.49 mA at fast,
       1.8 V, 85 C), which removed the class-AB expansion and cost P1dB at the hot crossings.
     - medium
     - A resistor-ratio turn-around (xp11 to xc8 in bias_reference) scales the reference current
       by rhigh over rppd before xp8, so the power-stage current stays within 10 % of its
       typical value at every corner and crossing on the schematic.
     - row power_stage_current (idle.iq_pa_ma within 10 % of 6.5 mA) at every corner in
       signoff/bitkeel.toml; ``make crossings`` (power-stage current and P1dB in
       doc/crossings.rst).
   * - R25
     - Start-up was declared before the common-gate gates settled (cg_pa 2149 ns at ss_cold
       against startup_ns 1477).
     - medium
     - The idle and core_idle benches count start-up until the power-stage current is within
       5 % and each of 23 bias nodes within 2 % of its final value, and fail on a node still
       moving in the last 100 ns. cg_loop's pull-up xr3 and cg_bias's filter resistor xr4 were
       lowered (15.6 to 5.2 kohm, 10 to 5 kohm), so cg_bias and both arms charge faster.
     - rows startup and core_startup at every corner; tests/test_supply_idle.py (a late node
       sets the start-up time, a node that never settles fails).
   * - R26
     - The model read IMD3 0.72 dB better than the transistors at ss_cold (0.13 dB at tt,
       0.25 dB at ss_hot).
     - low
     - None to the model. The transistors' own two-tone is run at every corner and recorded
       beside the model (design notes, Two-tone of the transistors at every corner).
     - ``make model CORNER=...`` and ``make twotone-transistor CORNER=...`` at tt, ss_hot,
       ss_cold and ff_cold, outside CI.

Review of the changed plan
--------------------------

The changed plan (separate ground pins, devices as drawn, wiring budgets) was reviewed before the
design work by a reviewer who had no part in it and read only the specification, the plan and
R20 to R26.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R27
     - Uncoupled coils on each ground pin to an ideal ground never close the shared return that
       R23 found.
     - high
     - Neighbouring pin coils coupled (k of 0.35, and 0.21 between the two stage grounds across
       200 um), and a common coil of 50 pH to the ports' ground.
     - bench/sparams.sp (sweeps bond200p and bond300p) at every corner; rows stability_bond and
       stability_bond_stretch in signoff/bitkeel.toml.
   * - R28
     - Resistance checked only through sparams lets a later layout edit bring back R22's 6 ohm
       with CI green.
     - high
     - Path resistances and arm ratios as rows on the rc extraction, and every row of the
       amplifier on a merged netlist that carries the drawn wiring's resistance.
     - signoff/wiring.toml, with the planted faults tests/faults/pa_source_track_thin.patch
       (row pa_source) and tests/faults/pa_arm_track_thin.patch (row pa_arm).
   * - R29
     - The stage and feedback blocks had one ground port each, so a split ground either shorted
       through the substrate or returned the arms through pins.
     - high
     - driver_stage and power_stage have a source port apart from their bulk, cg_feedback has a
       return port for each arm, the interstage returns to vss_drv.
     - LVS of signoff/core.toml, where vss_drv and vss_pa are nets of their own that tap no
       substrate (a tap on either would merge it with vss and fail the match).
   * - R30
     - One wiring budget of 0.5 ohm and 20 pH for both arms breaks the 10 pF, 1.2 ohm power
       arm.
     - medium
     - The power arm's total held at 1.2 ohm within 0.15, the damper drawn as 1.2 ohm less the
       wiring, and its wiring inductance bounded from the drawn geometry.
     - row pa_arm in signoff/wiring.toml; bench/sparams_arm.sp with each arm's inductance in
       series (rows gain_arm, stability_arm, stability_arm_bond).
   * - R31
     - A second self-biased loop for the flat current could stay dead while idle still prints
       its figures.
     - medium
     - The flat current comes from no second loop. The turn-around is fed forward from the beta
       multiplier through xp11 and has no zero-current state. The idle bench still prints its
       figures only with the reference started, and the row power_stage_current holds the
       power-stage current at the end of the run, so a power stage that never starts fails it.
       No planted fault was added, because there is no new loop to stop.
     - row power_stage_current at every corner; the planted start-up fault
       (tests/faults/startup_pullup_gate.patch), which fails the startup row.

Review of the re-centred design
-------------------------------

The re-centring on the drawn fingers (the four RF devices with their drawn areas, the power stage
at 6.5 mA with no middle-node capacitor, Ld of 10 nH, 41 ohm in series with the output shunt
capacitor) and the separate grounds on coupled bond wires were reviewed by a reviewer who had no
part in them and read only the specification, the plan and a description of the change. The
review came after the change had been simulated on the schematic and while the layout was being
redrawn, not before the change as a change to the plan should be. The reviewer built the power stage and its bias from the plan's sizes
on the kit's models, so its figures come from that stand-in, not from the design's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - With its gate driven from 10 ohm, the power stage's lv device reaches 1.50 to 1.55 V
       gate-source and 1.42 to 1.47 V gate-drain at the change's P1dB levels, past the plan's
       1.3 V rule for every lv device.
     - high
     - Measured on the amplifier, whose interstage limits the gate swing: at P1dB the RF lv
       devices reach at most 1.16 V gate-source and 1.04 V gate-drain on the extracted core at
       every corner, and over the steps to 3 dB past P1dB 1.39 V gate-source and 1.30 V
       gate-drain at ss_cold. The overdrive case is listed as lv_gate_overdrive in
       signoff/pending. A wider common-source device was not tried.
     - compression prints lv_vgs_peak_v, lv_vgd_peak_v and their _all_v over every step.
   * - C2
     - A cg_bias stack at the power stage's density leaves 0.135 V across its pmos source at
       ss_cold.
     - medium
     - None needed as built: the cg_bias stack runs from its own 56 uA branch, which the power
       stage's current does not move, and idle reads 0.40 to 0.77 V of spare across it (0.52 V
       at ss_cold).
     - idle (cg_source_spare_v) at every corner.
   * - C3
     - Two halves of the differential version at 6.5 and 3.3 mA draw about 41 mW at tt, past
       40 mW before mismatch.
     - medium
     - None yet. The differential version is not built; its stage currents are set with it.
     - quiescent power of the differential configuration over mismatch, when it is built.
   * - C4
     - The bond-wire model left the two stage grounds uncoupled, where wires 200 um apart give
       k of about 0.21.
     - medium
     - The two stage grounds' coils are coupled with k of 0.21 in both sparams decks.
     - bench/sparams.sp and bench/sparams_arm.sp (rows stability_bond, stability_arm_bond).
   * - C5
     - The bias branch draws about 0.95 mA against the plan's budget of 0.5 mA, and the plan
       still lists 5 mA for the power stage.
     - low
     - The budget is not a limit of the specification, and quiescent power stays far inside
       40 mW. The datasheet gives the measured branch currents.
     - idle prints iq_bias_ma, iq_pa_ma and iq_drv_ma.

Review of the changed power-stage bias
--------------------------------------

The resistor-ratio turn-around for the power-stage current and the faster charging of cg_bias
were reviewed by a reviewer who had no part in them and read only the specification and a
description of the change. The review was given before the circuit was sized, and its report came
while the schematic was being sized. The reviewer built a stand-in of the reference and the
turn-around on the kit's models, so its figures come from that stand-in where they are not hand
arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The kit's statistical resistor model varies rhigh (sigma 8.33 %), rppd (3.3 %) and rsil
       (4.67 %) apart from each other, where its corner files move them together. On the
       stand-in, one sigma of rhigh alone moves the new power-stage current by 7.1 % and leaves
       the old one unchanged, and the spread over the three grows from a sigma of 4.2 % to 9.3 %.
     - high
     - None in the circuit. The temperature term needs the rhigh share. The corner files, which
       the sign-off runs, hold the current within 10 %, and the datasheet states the global
       spread as the stand-in's figure. No run of the statistical model was made.
     - none in CI; the datasheet's note on the power-stage current.
   * - P2
     - The crossing slow, 2.2 V, 85 C with low-resistance passives, which draws the highest
       reference current, was not in the list of crossings.
     - medium
     - Added to crossings/list as ss_hot_bcs_2v2.
     - ``make crossings`` (doc/crossings.rst).
   * - P3
     - An lv M_b with its drain on the rail-following diode adds 0.07 to 0.095 %/% of supply
       sensitivity through its drain-induced barrier lowering (stand-in at DC).
     - medium
     - xn9 is an hv device. The supply rise that the design runs met had other causes (the
       feed, xp9's headroom at ss_cold and the wiring capacitance of xp8's gate) and is recorded
       in the design notes. An lv cascode on xn9 was tried and removed, because it saw 1.54 V
       before the reference started.
     - supply at every corner (row supply_sensitivity); idle's bias lv stress figure.
   * - P4
     - The idle bench prints no start-up figure when the reference does not start, where a
       failing figure is wanted.
     - low
     - None needed. A figure that a bench does not print fails its row in signoff, which the
       planted start-up fault shows.
     - the planted start-up fault tests/faults/startup_pullup_gate.patch (fails the startup row).

Review of the landed drawn core
-------------------------------

A reviewer with no part in the design read the netlists, the layout script and the plots of the
landed core and ran AC, operating-point, S-parameter and compression decks at tt on three netlists
of one layout: the schematic, the merged netlist that signoff/bitkeel.toml signs off and Magic's
whole rc extraction. The two extracted netlists did not describe the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R36
     - Each RF finger's body reached vss through the tap ring's chain of about 16 ohm links, up to
       481 ohm away, so the common-gate bodies swung with the drain (33 to 48 % of pa_out at
       1.95 GHz), which the merged netlist's one lumped bulk resistor hid.
     - high
     - Every RF device and its replica are drawn as cells of a few fingers (four, two for the
       driver's common-source device) whose rings overlap, so a tap column stands between every
       group. Each column is tied through Via1 to a vss bar between the source and drain straps.
       The worst finger now lies 23.8 ohm from the vss port, and the bodies swing at most 1.7 %
       of their drains.
     - rows pa_cs_body, pa_cg_body, drv_cs_body and drv_cg_body in signoff/wiring.toml (worst
       finger, at most 30 ohm); body_ratio_max printed by the rc sparams run at every corner;
       row stability_bond in signoff/bitkeel.toml at every corner.
   * - R37
     - The reference resistor reached its devices through extracted links of 167, 116 and 18 to
       58 ohm, so the drawn reference and every stage current ran about 12 % low, which the merged
       netlist did not carry.
     - high
     - The links were drawn routing (850 um of 0.5 um Metal3 track and single-cut stacks), not a
       double count of the heads, which hold only their contacts. xr and xrsil now sit beside the
       pair on their own straps, xn1 and xn2 sources are strapped alike, and the remaining 80.6 ohm
       goes into the merged netlist in series. The replicas' source wiring (10.5 ohm) and the vdd
       rail along the pmos mirror, which sagged 8 mV, were met on the way: the first is carried in
       the merged netlist, the second is now a Metal5 band with the vdd port on the top row.
     - rows quiescent_power_rc, reference_started_rc and power_stage_current_rc in
       signoff/wiring.toml at every corner (bench/bias_point.sp); tests/test_merge_rc.py on the
       three stage currents; tests/test_wiring.py on the inserted links.
   * - R38
     - From the schematic to the merged netlist the common-gate ratio k falls from 0.141 to 0.103
       (driver) and 0.082 to 0.063 (power stage) and gain rises, cause not found.
     - medium
     - Cause found in the device form. The extraction writes every device with pre_layout=0,
       under which the kit's cards leave out 10 nm of overlap and the outer fringe (the power
       stage's 120-finger common-gate device loses 191 fF of its 421 fF Cgd at tt) and expect the
       extraction to add it back. Magic's rules add 68 fF between cg_pa and pa_out. Neither the
       schematic nor the layout is wrong, so the item is listed as a tool limit
       (schematic_extraction_k in signoff/pending).
     - tests/test_pre_layout.py, the schematic with its four RF devices at pre_layout=0 against
       the merged netlist at tt (gain within 0.5 dB, k within 0.01).
   * - R39
     - No large-signal figure had run on the drawn wiring, and the listed cause of the 2.9 dB gap
       was not borne out.
     - medium
     - With R36 and R37 mended, the merged netlist follows the rc netlist within 0.2 dB of gain
       and 2 % of each stage current at tt. The compression steps on both netlists at tt read
       12.20 dBm (rc) against 12.27 dBm (merged); the ss_hot record was not finished and is listed.
     - tests/test_merge_rc.py (0.3 dB of gain, 0.02 of mu, 2 % of each stage current at tt);
       ``make compression-rc CORNER=tt`` and ``CORNER=ss_hot``, outside CI, recorded in the
       README and the datasheet.

Review of the crossing documents
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - The documents said every crossing left out by the locked corners was run, but
       crossings/list omits slow, 2.2 V, 85 C, where the transistors' IMD3 misses -25 dBc.
     - medium
     - The documents name both omitted crossings.
     - crossing_imd3 in signoff/pending.
