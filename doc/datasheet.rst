bitkeel datasheet
=================

bitkeel is a two-stage cascode power-amplifier driver for 1.95 GHz with its own bias, delivered as
IP for IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and drives
a 50 ohm load from a 50 ohm source. At typical it has 17.8 dB of gain and 12.4 dBm of
output-referred 1 dB compression (P1dB) at 32.1 % power-added efficiency, and it draws 21.5 mW
with no input (extracted core, run A).

Function
--------

Each stage stacks an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate device.
The common-gate gates are not bypassed. Each is fed from one bias level (cg_bias) through a
resistor-capacitor network that holds the gate at about 0.1 of the drain swing at the carrier.
The signal coupled through Cgd and Cgs therefore returns as negative feedback, and part of the
drain swing moves off the common-gate device. The driver runs in class A at 3.3 mA and the power
stage in class AB at 6.4 mA.

::

                              vdd_drv                            vdd_pa
                                 |                                  |
                                 Ld                                 Lp
                                 |                                  |
     rf_in --+--C--+--[driver]---+--C--+--C--------+--[power]-------+--C--+-- rf_out
             |     |     | cg          |           |     | cg             |
          Lin, R   |  [cg_feedback]  Lx, R         |  [cg_feedback]      C+R, R
             |     |     |             |           |     |                |
          vss_drv  |  vss_drv       vss_drv        |   vss_pa           vss_pa
                   +-rhigh---[bias_mirror]---rhigh-+
                                   |
                           [bias_reference]  (vss)

The drawn core (netlist/core.spice) contains the beta-multiplier current reference with its
start-up (its resistor an rppd half in series with an rsil half, so that the current holds up in
the cold), the cg_bias generator, the cascoded replicas that set both stage currents through rhigh
isolation, both feedback networks and both cascode pairs. The driver's replica and the cg_bias
generator take copies of the beta multiplier's current, whose gm tracks 1/R. The power stage's
replica takes the reference current scaled by rhigh over rppd in a source-degenerated turn-around,
so that the power-stage current stays near 6.5 mA over temperature and process. The coils, the cap_cmim matching network
and the resistors of the matching are placed outside the core (netlist/bitkeel.spice). The coils
are lumped models with a Q of 10 at 1.95 GHz. The interstage is a high-pass T whose shunt coil
holds the middle node at its ground below RF, so rail ripple carried by the driver's drain does not
reach the power-stage gate. Currents are untrimmed.

Every device of the core is drawn as fingers and written as one finger's width with ng=1 and m
equal to its finger count. The four RF devices and their replicas are drawn in groups of four
fingers (two for the driver's common-source device) with a substrate tap column between groups,
so that every finger's body lies within 24 ohm of the vss pin, and the RF devices carry the
average drawn finger's areas.

Pins
----

The core's pins are labels in its GDS (build/layout/core.gds), at the positions below in um from
the core's origin. The core's bounding box runs from (-13.5, -92.3) to (1185.3, 154.4).

.. list-table::
   :header-rows: 1

   * - pin
     - core label
     - type
     - function
     - current at tt, no input
   * - rf_in
     - drv_in, Metal3 at (33.1, 9.8), through the input capacitor
     - RF input
     - driven from a 50 ohm source
     -
   * - rf_out
     - pa_out, TopMetal2 at (547.9, -91.3), through the output capacitor
     - RF output
     - drives a 50 ohm load
     -
   * - vdd
     - vdd, Metal5 at (-12.5, 49.3)
     - supply
     - reference, cg_bias generator and replicas
     - 1.05 mA
   * - vdd_drv
     - drv_out, TopMetal2 at (214.6, -84.9), through Ld
     - supply
     - driver drain
     - 3.24 mA
   * - vdd_pa
     - pa_out, through Lp
     - supply
     - power-stage drain
     - 6.46 mA
   * - vss
     - vss, Metal3 at (-12.5, 14.5)
     - ground
     - bias ground and every substrate tap
     -
   * - vss_drv
     - vss_drv, TopMetal2 at (41.2, -84.9)
     - ground
     - driver sources and feedback arm, input network, interstage
     -
   * - vss_pa
     - vss_pa, TopMetal2 at (313.4, -91.3)
     - ground
     - power-stage sources and feedback arm, output network
     -

The core's pa_in label (Metal3 at (304.7, 6.3)) takes the interstage output. The three supply pins
must be joined to the one rail in use, and the three ground pins to the package ground. They are
separate so that each branch can be measured and routed apart, and so that the power stage's
current does not drive the driver's source through a shared return. vss_drv and vss_pa tap no
substrate. The currents are the means over the last 100 ns of the idle record at tt on the
extracted core (run A).

External network
----------------

Every figure needs the network of netlist/bitkeel.spice around the core. The capacitors and
resistors are kit parts (cap_cmim, rppd) placed outside the drawn core, and the coils are lumped
models with a Q of 10 at 1.95 GHz (netlist/coil.spice), off-chip or drawn apart from the core.

.. list-table::
   :header-rows: 1

   * - element
     - between
     - value
     - part
   * - xrin
     - rf_in and vss_drv
     - 31 ohm
     - rppd 10u/0.95u
   * - xlin
     - rf_in and vss_drv
     - 11.5 nH
     - coil
   * - xcin
     - rf_in and drv_in
     - 1.09 pF
     - cap_cmim 27u by 27u
   * - xld
     - vdd_drv and drv_out
     - 10 nH
     - coil
   * - xc1
     - drv_out and the interstage node
     - 1.54 pF
     - cap_cmim 32u by 32u
   * - xlx
     - interstage node and vss_drv
     - 19.7 nH
     - coil
   * - xrmid
     - interstage node and vss_drv
     - 470 ohm
     - rppd 2u/4u
   * - xc2
     - interstage node and pa_in
     - 1.92 pF
     - cap_cmim 35.8u by 35.8u
   * - xlp
     - vdd_pa and pa_out
     - 5.3 nH
     - coil
   * - xcs
     - pa_out and rf_out
     - 5 pF
     - cap_cmim 57.7u by 57.7u
   * - xcp, xrcp
     - rf_out and vss_pa, in series
     - 0.25 pF and 41 ohm
     - cap_cmim 12.8u by 12.8u, rppd 8u/1u
   * - xrbleed
     - rf_out and vss_pa
     - 500 ohm
     - rppd 1u/1.65u

Operating conditions
--------------------

The amplifier is specified from 1.8 to 2.2 V and from -40 to 85 C, at 1.95 GHz between 50 ohm
ports, with at most 0.2 nH of bond wire on each ground pin and 50 pH in common (see Ground
return). Every figure below is taken at one of four corners.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - resistors, capacitors and HBTs
   * - tt
     - typical
     - 2.0 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.8 V
     - 85 C
     - high-resistance end (wcs)
   * - ss_cold
     - slow
     - 1.8 V
     - -40 C
     - high-resistance end (wcs)
   * - ff_cold
     - fast
     - 2.2 V
     - -40 C
     - low-resistance end (bcs)

Mismatch is drawn as 20 fixed-seed samples at tt. The crossings in crossings/list are summarised
under Not characterised.

Electrical characteristics
--------------------------

Each figure names its source and the run that made it. Extracted figures are from the drawn core
(layout/core.tcl), extracted with capacitance only by ``make pex``, merged into one instance per
device and simulated inside the whole amplifier with each stage path's, the reference loop's and
the replica sources' extracted resistance in series. Model figures are from the Verilog-A envelope model fitted at each corner. Limits are those
of the bitkeel specification (section Rows), and a stretch row gates nothing.

.. list-table:: Runs
   :header-rows: 1

   * - run
     - command
     - netlist
   * - A
     - ``.ci/run`` in a fresh clone of 8a2f3e1 with an empty HOME, which runs ``signoff run`` on
       signoff/bitkeel.toml, signoff/core.toml and signoff/wiring.toml with their faults
     - extracted core (signoff/core.toml: the core alone, with coil drain loads;
       signoff/wiring.toml: its rc extraction)
   * - B
     - ``signoff sim signoff/bitkeel.toml sparams idle supply --corner tt,ss_hot,ss_cold,ff_cold
       --schematic --samples 0`` and the same for compression, on the netlists of the same commit
     - schematic
   * - G
     - ``make model`` then ``make twotone-transistor`` at tt, on the circuit and layout of the
       same commit
     - extracted core
   * - R
     - ``make compression-rc CORNER=tt STEPS=3`` and ``CORNER=ss_hot STEPS=3``, side by side, on
       the circuit and layout of the same commit
     - extracted core, merged and whole rc netlists
   * - S
     - ``make spacing``, ``signoff sim signoff/bitkeel.toml sparams --corner tt --samples 0`` and
       ``signoff sim signoff/wiring.toml wiring --corner tt`` on the circuit and layout of 1c7dee5
     - extracted core (merged; wiring on its rc extraction)

The table is written by doc/results.py from the runs' values.csv files (run A extracted, run B
schematic). The schematic's stress, model and mismatch rows were not run at this commit. The rows
powerdown_current and wakeup belong to the power-down mode, which is not built yet.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain
     - sparams.gain_db
     - at least 14 dB
     - extracted
     - 17.85
     - 16.35
     - 18.92
     - 18.79
   * - 
     - 
     - 
     - schematic
     - 16.98
     - 15.45
     - 17.92
     - 18.00
   * - gain_mismatch (worst of 20)
     - sparams.gain_db
     - at least 14 dB
     - extracted
     - 17.40
     - 
     - 
     - 
   * - stability
     - sparams.mu_min
     - at least 1
     - extracted
     - 1.159
     - 1.173
     - 1.172
     - 1.147
   * - 
     - 
     - 
     - schematic
     - 1.227
     - 1.207
     - 1.208
     - 1.217
   * - p1db_typical
     - compression.p1db_dbm
     - at least 8 dBm
     - extracted
     - 12.36
     - 
     - 
     - 
   * - 
     - 
     - 
     - schematic
     - 12.62
     - 
     - 
     - 
   * - p1db
     - compression.p1db_dbm
     - at least 8 dBm
     - extracted
     - 12.36
     - 11.10
     - 12.25
     - 13.50
   * - 
     - 
     - 
     - schematic
     - 12.62
     - 11.31
     - 12.55
     - 13.77
   * - lv_vds_peak
     - compression.lv_vds_peak_v
     - at most 1.3 V
     - extracted
     - 0.86
     - 0.874
     - 0.875
     - 0.852
   * - 
     - 
     - 
     - schematic
     - 0.925
     - 0.927
     - 0.937
     - 0.93
   * - hv_vds_peak
     - compression.hv_vds_peak_v
     - at most 3.3 V
     - extracted
     - 2.305
     - 1.933
     - 2.074
     - 2.681
   * - 
     - 
     - 
     - schematic
     - 2.330
     - 1.951
     - 2.107
     - 2.708
   * - pae
     - compression.pae_pct
     - at least 12 %
     - extracted
     - 32.05
     - 29.44
     - 36.09
     - 34.44
   * - 
     - 
     - 
     - schematic
     - 31.96
     - 29.26
     - 36.05
     - 34.31
   * - bias_settling
     - compression.settle_ns
     - at most 60 ns
     - extracted
     - 5.849
     - 5.923
     - 6.083
     - 5.757
   * - 
     - 
     - 
     - schematic
     - 5.798
     - 5.816
     - 5.950
     - 5.769
   * - supply_sensitivity
     - supply.iq_sensitivity
     - at most 0.3 %/%
     - extracted
     - 0.201
     - 0.218
     - 0.249
     - 0.259
   * - 
     - 
     - 
     - schematic
     - 0.22
     - 0.235
     - 0.248
     - 0.226
   * - quiescent_power
     - idle.pq_mw
     - at most 40 mW
     - extracted
     - 21.50
     - 
     - 
     - 
   * - 
     - 
     - 
     - schematic
     - 21.85
     - 
     - 
     - 
   * - quiescent_power_mismatch (worst of 20)
     - idle.pq_mw
     - at most 40 mW
     - extracted
     - 23.20
     - 
     - 
     - 
   * - startup
     - idle.startup_ns
     - at most 2000 ns
     - extracted
     - 1053
     - 1448
     - 1723
     - 723
   * - 
     - 
     - 
     - schematic
     - 1045
     - 1461
     - 1671
     - 705
   * - reference_started
     - idle.iref_ua
     - at least 10 uA
     - extracted
     - 54.39
     - 52.33
     - 40.35
     - 56.16
   * - 
     - 
     - 
     - schematic
     - 55.50
     - 53.17
     - 41.18
     - 57.65
   * - imd3
     - model.imd3_dbc
     - at most -25 dBc
     - extracted
     - -25.73
     - -25.88
     - -27.37
     - -25.65
   * - model_p1db_agreement
     - model.p1db_error_db
     - -0.5 to 0.5 dB
     - extracted
     - -0.0329
     - -0.0222
     - 
     - 
   * - imd3_at_p1db (stretch)
     - model.imd3_p1db_dbc
     - at most -25 dBc
     - extracted
     - -10.97
     - -10.41
     - -11.27
     - -10.58
   * - cg_stress_relief (stretch)
     - stress.vdg_ratio
     - at most 0.999
     - extracted
     - 0.92
     - 0.905
     - 0.924
     - 0.922
   * - stability_bond
     - sparams.mu_min_bond200p
     - at least 1
     - extracted
     - 1.080
     - 1.104
     - 1.033
     - 1.071
   * - 
     - 
     - 
     - schematic
     - 1.227
     - 1.207
     - 1.208
     - 1.249
   * - stability_bond_stretch (stretch)
     - sparams.mu_min_bond300p
     - at least 1
     - extracted
     - 0.974
     - 0.991
     - 0.913
     - 0.966
   * - 
     - 
     - 
     - schematic
     - 1.196
     - 1.207
     - 1.142
     - 1.194
   * - power_stage_current
     - idle.iq_pa_ma
     - 5.85 to 7.15 mA
     - extracted
     - 6.455
     - 6.035
     - 6.242
     - 6.601
   * - 
     - 
     - 
     - schematic
     - 6.523
     - 6.061
     - 6.302
     - 6.733
   * - core_startup
     - core_idle.startup_ns
     - at most 2000 ns
     - extracted
     - 1048
     - 
     - 1715
     - 718

Gain and compression
--------------------

Gain is output power over available input power. The compression bench drives the amplifier from
a 50 ohm generator whose amplitude follows a staircase. A coarse pass of ten 30 ns levels from -20
to 0 dBm locates P1dB. A fine pass then holds a 40 ns reference level at -25 dBm and seven 80 ns
steps from 3 dB below to 3 dB above that P1dB, and P1dB is interpolated where the gain falls 1 dB
below the reference level's. PAE counts the available input power and all DC power drawn from vdd,
vdd_drv and vdd_pa.

.. image:: compression.png
   :alt: gain, output power and PAE against available input power at tt and ss_hot

At P1dB the RF lv devices reach at most 1.09 V gate-source and 0.97 V gate-drain at any corner
(run A). Over the steps up to 3 dB past P1dB they reach at most 1.30 V gate-source and 1.21 V
gate-drain (ss_cold) and 0.88 V drain-source.

On the whole rc netlist (run R, a reference level and three 24 ns steps around the merged
netlist's P1dB, read with the same code on both) the output P1dB at tt is 12.20 dBm at 31.4 % PAE,
against 12.27 dBm and 31.7 % on the merged netlist with the same steps, with peaks of 0.857 V lv and
2.29 V hv drain-source. The same record at ss_hot was not finished.

.. image:: ampm.png
   :alt: AM-AM and AM-PM against available input power, with the envelope model where it exists

The phase is taken relative to the lowest level of each corner. Note that the 30 ns coarse levels
read up to about 2 degrees of phase below the 80 ns fine steps at the same input power, so the
fine pass is the one to use for AM-PM. Where the model bench has run, its AM-AM and AM-PM sweep is
drawn over the transistor points.

Input match and stability
-------------------------

Input and output match are reported, not bound. The figures below are the single point at
1.95 GHz and the sweep from 0.1 to 10 GHz at 50 points a decade on the extracted core (run A).

.. list-table::
   :header-rows: 1

   * - corner
     - S11 (dB)
     - S22 (dB)
     - S21 (dB)
     - smallest mu
     - smallest mu, 1.7 to 2.2 GHz
   * - tt
     - -12.1
     - -3.8
     - 17.85
     - 1.159
     - 1.491
   * - ss_hot
     - -13.2
     - -3.8
     - 16.35
     - 1.173
     - 1.475
   * - ss_cold
     - -13.4
     - -3.9
     - 18.92
     - 1.172
     - 1.470
   * - ff_cold
     - -11.1
     - -3.9
     - 18.79
     - 1.147
     - 1.515

The smallest mu on an ideal ground lies at 10 GHz at every corner. The 41 ohm rppd in series with
the output shunt capacitor loads the output there, where it would otherwise be almost lossless. S22
stays near -3.8 dB because the output network transforms 50 ohm to the power stage's load line and
not to a conjugate match.

.. image:: sparams.png
   :alt: S11, S21, S22 and mu from 0.1 to 10 GHz at tt

Ground return
~~~~~~~~~~~~~

The driver with its input network and interstage returns to vss_drv, the power stage with its
output network to vss_pa, and the bias and every substrate tap to vss. The sparams bench repeats
its sweep with a bond wire on each ground pin, vss between vss_drv and vss_pa at 100 um pitch (k of
0.35 between neighbours, 0.21 across 200 um), and a common coil of 50 pH from the joined pins to
the ground of the ports and supplies (run A).

.. list-table::
   :header-rows: 1

   * - corner
     - smallest mu, 0.2 nH a pin
     - smallest mu, 0.3 nH a pin
     - smallest mu, 0.2 nH a pin and the arms' wiring inductance
   * - tt
     - 1.080
     - 0.974
     - 1.076
   * - ss_hot
     - 1.104
     - 0.991
     - 1.100
   * - ss_cold
     - 1.033
     - 0.913
     - 1.029
   * - ff_cold
     - 1.071
     - 0.966
     - 1.067

The return that holds is therefore at most 0.2 nH on each ground pin with 50 pH in common. With
0.3 nH a pin mu falls below 1 at every corner, near 2.1 GHz.

Drawn wiring
~~~~~~~~~~~~

The RF wiring is drawn on thick metal with via arrays, and its resistance is read from the core's
rc extraction (signoff/wiring.toml, run A) by ``python3 -m bitkeel.measure wiring``, from each
path's device terminals taken together to its far end.

.. list-table::
   :header-rows: 1

   * - path
     - resistance (ohm)
     - budget (ohm)
   * - power-stage sources to vss_pa
     - 0.180
     - at most 0.3
   * - power-stage middle node
     - 0.279
     - at most 0.3
   * - power-stage drain to pa_out
     - 0.227
     - at most 0.3
   * - power-stage gate feed from pa_in
     - 0.380
     -
   * - power feedback arm, wiring and damper
     - 1.172 (0.531 of wiring)
     - 1.05 to 1.35
   * - driver sources to vss_drv
     - 0.364
     - at most 1
   * - driver middle node
     - 0.572
     - at most 1
   * - driver drain to drv_out
     - 0.234
     - at most 1
   * - driver gate feed from drv_in
     - 0.783
     -
   * - driver feedback arm, wiring
     - 1.102 (3.19 with the damper)
     - at most 0.5 of wiring, missed
   * - worst finger body to vss, power stage common-source and common-gate
     - 18.9 and 23.8
     - at most 30
   * - worst finger body to vss, driver common-source and common-gate
     - 13.2 and 22.9
     - at most 30
   * - all RF bodies of a stage together to vss, power stage and driver
     - 2.73 and 1.93
     -
   * - common-source replica sources to vss, power stage and driver
     - 10.5 and 10.3
     -
   * - reference loop: xn2 sources, rsplit link, return to xn1
     - 11.8, 35.8 and 33.0
     - small against 2450

The wiring inductance of each arm's loop, bounded from the drawn geometry, is about 32 pH on the
power stage and 33 pH on the driver, against budgets of 6 and 20 pH, so the power arm resonates
near 8.9 GHz. bench/sparams_arm.sp runs the amplifier with those inductances in series with the
arms: gain 16.39 to 18.96 dB, mu at least 1.128, and 1.029 with 0.2 nH of bond wire a pin. On the
whole rc netlist (run A, signoff/wiring.toml) the gain is 16.48 to 18.98 dB and mu at least 1.149,
and the gate-to-drain ratio reads 0.059 to 0.068 (power stage) and 0.099 to 0.111 (driver) at the
carrier, and at most 0.097 and 0.260 at 3f0, with phases of at most 69 and 88 degrees. At
1.95 GHz no RF finger's body moves more than 1.7 % of its drain on the rc netlist (run A).

Each resistance in the table except the bodies' is put in series in the merged netlist on which
the rows run, and the merged netlist follows the whole rc netlist within 0.17 dB of gain, 0.003 of
mu and 1.7 % of each stage current at tt (tests/test_merge_rc.py, run A). On the rc netlist the
operating point (bench/bias_point.sp) reads a power-stage current of 6.57, 6.13, 6.27 and 6.72 mA
and quiescent power of 21.8, 18.4, 17.1 and 24.8 mW at tt, ss_hot, ss_cold and ff_cold (run A).

The merged netlist's common-gate ratio lies below the schematic's (0.104 against 0.142 on the
driver and 0.063 against 0.082 on the power stage at tt), because the extraction writes its
devices with pre_layout=0, under which the kit's cards drop overlap and fringe capacitance that
Magic's rules do not put back. The schematic with its RF devices at pre_layout=0 agrees with the
merged netlist within 0.01 of k and 0.5 dB of gain.

Linearity
---------

Two-tone IMD3 is judged on a complex-envelope model fitted to the transistors at each corner,
because a two-tone record of the transistors is too long for every run. The two-tone test holds
tones 5 MHz apart, centred on 1.95 GHz, with their total output 3 dB below the model's P1dB (each
tone 6 dB below it). IMD3 is the worse of the two third-order products relative to the mean tone
power, over whole 400 ns envelope periods after 400 ns of settling.

The model (model/bitkeel_pa.va) multiplies the input envelope by a(u) exp(j p(u)), where u is the
squared input envelope over its value x_top at the top of the fitted range, and a and p are
polynomials of degree up to 10. Beyond x_top the output amplitude and phase are held. The model
bench fits a and p at each corner to the reference level (-25 dBm) and the ten 30 ns coarse levels
of the compression sweep, up to the first coarse level 4.5 dB above the coarse P1dB (or, for a
stage whose gain expands and falls back 1 dB from its peak within the coarse levels without
reaching 1 dB of compression, up to the highest coarse level). The model's P1dB from its own CW
sweep then lies within 0.04 dB of the transistors' fine-pass P1dB at tt and ss_hot (run A).

The extracted amplifier's own two-tone transient (run G) checks the model on a figure that it was
not fitted to. At the model's input level at tt it reads -25.21 dBc against the model's -25.73 dBc,
so the model reads 0.52 dB better than the transistors, and the transistors keep 0.21 dB to the
-25 dBc limit. It was run at tt alone on this core. On the core before the tap columns the model
read 0.33 to 0.43 dB better at all four corners.

.. image:: twotone.png
   :alt: two-tone spectra of the envelope model and of the extracted transistors

At P1dB of total output the model reads -10.4 to -11.3 dBc, so the stretch row is missed by about
14 dB.

Start-up and quiescent power
----------------------------

The idle bench ramps all three supply pins from 0 to the corner's supply in 1 us with the input
terminated and runs for 3.5 us. Start-up is the time from the rail passing 90 % until the
power-stage current stays within 5 % of its final value and each of 23 bias nodes (the reference's
gates and cascodes, the power-stage turn-around, cg_loop, cg_bias, both common-gate gates, the
replica inputs, gates and follower supplies, and both common-source gates) within 2 % of its own.
A node that still moves by more than 2 % over the last 100 ns fails the run. The bench prints start-up and quiescent
power only when the reference current at the end of the run is at least 10 uA, so a reference left
in its zero-current state fails both rows. Quiescent power counts all three supply pins. The
power-stage current at the end of the run reads 6.46, 6.04, 6.24 and 6.60 mA at tt, ss_hot, ss_cold
and ff_cold (run A, row power_stage_current). Over the kit's statistical resistor model, which
varies rhigh and rppd apart where its corner files move them together, a stand-in of the
turn-around spread the current with a sigma of about 9 %. That model was not run on the design.

Supply sensitivity
------------------

The supply bench applies the same AC ripple to vdd, vdd_drv and vdd_pa and sweeps it from 1 Hz to
10 MHz. The figure is the largest relative change of the power-stage quiescent current per relative
change of the rail, which is the magnitude of the AC current in vdd_pa over Iq, times vdd over
the magnitude of the ripple. At tt the power-stage gate moves by 4.7 mV per volt of ripple at
10 MHz (run A).

Common-gate stress relief
-------------------------

The stress bench runs the amplifier beside a copy whose common-gate gates are each held to vss by
four 133 pF cap_cmim, which makes them hard AC grounds. Both are driven with the same staircase
around each copy's own P1dB. The figure is the peak common-gate drain-gate voltage of the
amplifier at P1dB over that of the copy. A ratio below 1 means the feedback network moves part of
the drain swing off the common-gate device. The gate-to-drain ratio at the carrier is 0.104 on the
driver and 0.065 on the power stage at tt on the whole rc netlist (run A, signoff/wiring.toml).

Core layout
-----------

The core covers 295 700 um2 (about 1199 um by 247 um). ``signoff run signoff/core.toml`` reports
zero DRC errors and an LVS match (run A). The RF stages lie along the bottom edge, each as its
common-source replica, its common-source device abutted to its common-gate device and its cascode
replica, with its feedback arm under the common-gate device and its ground and output straps on
TopMetal2 down to the bottom edge. Each RF device and its replicas are drawn in groups of a few
fingers with a substrate tap column between groups, tied to a vss bar between the source and drain
straps. A Metal5 band over the channel carries vss to the RF bulk, and a second one above it
carries vdd along the pmos mirror from the vdd pin.

Each tap bar keeps 0.24 um from its source and drain straps (M2.e), and the power stage's ground
plane keeps 5 um below the middle node's TopMetal2, which runs over its 80 common-source fingers
for more than 50 um (TM2.bR). The kit's KLayout deck does not report breaks of these two rules, so
``make spacing`` judges them, and it finds none on the core of 1c7dee5 (run S). The other figures of
this datasheet are of the core of 8a2f3e1 (run A), whose tap bars kept 0.22 um and whose plane kept
2.3 um there. On the core of 1c7dee5 the gain at tt reads 17.88 dB and mu 1.160, and every
resistance in the table under Drawn wiring lies within 0.01 ohm of run A's (run S).

.. image:: core_layout.png
   :alt: layout of the drawn core

Not characterised
-----------------

The following are outside the figures above. The open items also stand in signoff/pending.

- The crossings in crossings/list leave out slow, 2.2 V, 85 C and fast, 1.8 V, -40 C. At the
  crossings in the list (doc/crossings.rst, extracted core of an earlier layout) P1dB reads at least
  10.29 dBm, the power-stage current 6.02 to 6.98 mA and the lv drain-source voltage at most
  1.04 V. Supply sensitivity misses 0.3 %/% at slow, 1.8 V with low-resistance passives (0.312 at
  85 C, 0.394 at -40 C). Over the steps to 3 dB past P1dB the RF lv devices reach 1.405 V
  gate-source and 1.304 V gate-drain at slow, 2.2 V, -40 C and 1.326 V gate-source at typical,
  2.2 V, -40 C, past the 1.3 V that the design keeps for every lv device. The model bench was not
  run at the crossings for this circuit. On the earlier circuit it missed -25 dBc at fast, 2.2 V,
  -40 C with high-resistance passives (-23.65 dBc) and at slow, 2.2 V, -40 C (-24.54 dBc). At
  slow, 2.2 V, 85 C the transistors' two-tone IMD3 misses -25 dBc, with the lower product the
  worse.
- The driver arm's wiring reads 1.10 ohm against its 0.5 ohm budget, and the arms' loop
  inductance about 32 and 33 pH against 6 and 20 pH (see Drawn wiring).
- The extraction writes its devices with pre_layout=0, under which the kit's cards leave out
  overlap and fringe capacitance that Magic's rules do not put back, so the extracted common-gate
  ratio k (0.104 and 0.063 at tt) lies below the schematic's (0.142 and 0.082). This is listed as
  a tool limit in signoff/pending.
- The crossings were not rerun on the core with tap columns and the vdd band.
- The envelope model has no memory, so it gives equal lower and upper products. The transistors'
  own two-tone transient is run outside CI (run G).
- Noise is not simulated. There is no figure for the output noise in a receive band or for the
  noise figure.
- Harmonic output power is not measured. The sparams testbench prints only the common-gate
  gate-to-drain ratio and phase at 2f0 and 3f0.
- Load mismatch and ruggedness into a load other than 50 ohm are not run.
- The core has no ESD protection, and none is characterised.
- The coils are lumped models with a Q of 10 and are not drawn. The package is modelled only by
  the coupled bond wires on the ground pins.
- Mismatch is run at tt alone and only on the sparams and idle testbenches.
- There is no power-down input and no defined wake-up, and there is no differential version.

Plots
-----

The plots are drawn by doc/plots.py, and each names its run and netlist in a line at its foot.
``make plots`` extracts the core, runs compression at tt and ss_hot and sparams at tt with
``signoff sim`` on the extracted core, and then draws the figures. Because every ``signoff sim``
of a bench empties that bench's run folder, each run is copied to build/plots before the next. The
model sweep and the two-tone records are read from run/, where ``make model`` and ``make
twotone-transistor`` leave them, so those two run first. doc/plots.py stops with an error naming
any record that is missing. doc/core_layout.png is drawn by ``make plot``. The plots in doc/ were drawn by
``make plots`` and ``make plot`` on the circuit and layout of 1cbdf14, after ``make model`` and
``make twotone-transistor`` at tt.
