bitkeel datasheet
=================

bitkeel is a two-stage cascode power-amplifier driver for 1.95 GHz with its own bias, delivered as
IP for IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and drives
a 50 ohm load from a 50 ohm source. At typical it has 20.3 dB of gain and 9.4 dBm of
output-referred 1 dB compression (P1dB) at 20.5 % power-added efficiency, and it draws 19.5 mW
with no input.

Function
--------

Each stage stacks an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate device.
The common-gate gates are not bypassed. Each is fed from one bias level (cg_bias) through a
resistor-capacitor network that holds the gate at about 0.1 of the drain swing at the carrier.
The signal coupled through Cgd and Cgs therefore returns as negative feedback, and part of the
drain swing moves off the common-gate device. The driver runs in class A and the power stage in
class AB.

::

                              vdd_drv                            vdd_pa
                                 |                                  |
                                 Ld                                 Lp
                                 |                                  |
     rf_in --+--C--+--[driver]---+--C--+--C--------+--[power]-------+--C--+-- rf_out
             |     |     | cg          |           |     | cg             |
          Lin, R   |  [cg_feedback]  Lx, R         |  [cg_feedback]       C, R
             |     |                   |           |                      |
            vss    |                  vss          |                     vss
                   +-rhigh---[bias_mirror]---rhigh-+
                                   |
                           [bias_reference]

The drawn core (netlist/core.spice) contains the beta-multiplier current reference with its
start-up, the cg_bias generator, the cascoded replicas that set both stage currents through rhigh
isolation, both feedback networks and both cascode pairs. The coils, the cap_cmim matching network,
the 31 ohm input termination, the 1.8 kohm interstage damping resistor and the 500 ohm output
bleed resistor are placed outside the core (netlist/bitkeel.spice). The coils are lumped models
with a Q of 10 at 1.95 GHz. The interstage is a high-pass T whose shunt coil holds the middle node
at vss below RF, so rail ripple carried by the driver's drain does not reach the power-stage gate.
Currents are untrimmed.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
     - current at tt, no input
   * - rf_in
     - RF input
     - driven from a 50 ohm source
     -
   * - rf_out
     - RF output
     - drives a 50 ohm load
     -
   * - vdd
     - supply
     - reference, cg_bias generator and replicas
     - 0.85 mA
   * - vdd_drv
     - supply
     - driver drain through Ld
     - 3.35 mA
   * - vdd_pa
     - supply
     - power-stage drain through Lp
     - 5.57 mA
   * - vss
     - ground
     - ground and substrate, and the return of every shunt element of the matching
     -

The three supply pins must be joined to the one rail in use. They are separate so that each
branch can be measured and routed apart. The currents are the means over the last 200 ns of
``signoff sim signoff/bitkeel.toml idle --corner tt --samples 0`` on the extracted core.

Operating conditions
--------------------

The amplifier is specified from 1.8 to 2.2 V and from -40 to 85 C, at 1.95 GHz between 50 ohm
ports, with the return from vss to the ground of the ports and supplies under 40 pH (see Ground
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

Mismatch is drawn as 20 fixed-seed samples at tt. The crossings of the ranges that these corners
leave out were run once and are summarised under Not characterised.

Electrical characteristics
--------------------------

Each figure names its source and the run that made it. Extracted figures are from the drawn core
(layout/core.tcl), extracted with capacitance only by ``make pex`` and simulated inside the whole
amplifier. Model figures are from the Verilog-A envelope model. Limits are those of the bitkeel
specification (section Rows), and a stretch row gates nothing.

.. list-table:: Runs
   :header-rows: 1

   * - run
     - command
     - netlist
   * - A
     - ``signoff run signoff/bitkeel.toml``
     - extracted core
   * - B
     - ``signoff sim signoff/bitkeel.toml BENCH --corner CORNER --schematic``, with
       ``--samples 20`` for the mismatch rows
     - schematic
   * - C
     - ``signoff sim signoff/bitkeel.toml sparams --corner CORNER --samples 0``
     - extracted core
   * - D
     - ``signoff sim signoff/bitkeel.toml compression --corner CORNER``
     - extracted core
   * - E
     - ``signoff run signoff/core.toml``
     - extracted core alone, with coil drain loads
   * - F
     - ``signoff sim signoff/bitkeel.toml model --corner CORNER``
     - model

.. list-table:: Results
   :header-rows: 1

   * - parameter
     - limit
     - source
     - run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain, S21 at 1.95 GHz (dB)
     - at least 14
     - extracted
     - A
     - 20.31
     - 20.26
     - 17.08
     - 19.68
   * -
     -
     - schematic
     - B
     - 18.67
     - 18.75
     - 15.57
     - 17.90
   * - gain, worst of 20 mismatch samples (dB)
     - at least 14
     - extracted
     - A
     - 19.18
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 18.20
     -
     -
     -
   * - stability, smallest mu from 0.1 to 10 GHz
     - above 1
     - extracted
     - A
     - 1.226
     - 1.207
     - 1.208
     - 1.249
   * -
     -
     - schematic
     - B
     - 1.226
     - 1.207
     - 1.208
     - 1.249
   * - output P1dB (dBm)
     - at least 8
     - extracted
     - A
     - 9.36
     - 8.33
     - 10.59
     - 9.88
   * -
     -
     - schematic
     - B
     - 9.38
     - 8.36
     - 10.60
     - 9.91
   * - PAE at P1dB (%)
     - at least 12
     - extracted
     - A
     - 20.5
     - 18.4
     - 27.2
     - 21.1
   * -
     -
     - schematic
     - B
     - 20.0
     - 18.2
     - 26.5
     - 20.5
   * - peak sg13_lv drain-source voltage at P1dB (V)
     - at most 1.3
     - extracted
     - A
     - 1.17
     - 1.19
     - 1.26
     - 1.15
   * -
     -
     - schematic
     - B
     - 1.19
     - 1.19
     - 1.28
     - 1.16
   * - peak sg13_hv drain-source voltage at P1dB (V)
     - at most 3.3
     - extracted
     - A
     - 1.93
     - 1.62
     - 1.89
     - 2.22
   * -
     -
     - schematic
     - B
     - 1.93
     - 1.62
     - 1.89
     - 2.21
   * - bias settling per compression step (ns)
     - at most 60
     - extracted
     - A
     - 5.5
     - 5.3
     - 5.8
     - 5.7
   * -
     -
     - schematic
     - B
     - 5.6
     - 5.3
     - 5.7
     - 5.7
   * - two-tone IMD3, total output 3 dB below P1dB (dBc)
     - at most -25
     - model
     - F
     -
     -
     -
     -
   * - two-tone IMD3 at P1dB, stretch (dBc)
     - at most -25
     - model
     - F
     -
     -
     -
     -
   * - model P1dB less extracted P1dB (dB)
     - -0.5 to 0.5
     - model and extracted
     - F
     -
     -
     -
     -
   * - two-tone IMD3 of the transistors, total output 3 dB below P1dB (dBc)
     - reported, not bound
     - extracted
     -
     -
     -
     -
     -
   * - power-stage quiescent current per VDD, DC to 10 MHz (%/%)
     - at most 0.3
     - extracted
     - A
     - 0.184
     - 0.179
     - 0.234
     - 0.231
   * -
     -
     - schematic
     - B
     - 0.196
     - 0.180
     - 0.262
     - 0.232
   * - quiescent power (mW)
     - at most 40
     - extracted
     - A
     - 19.5
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 19.5
     -
     -
     -
   * - quiescent power, worst of 20 mismatch samples (mW)
     - at most 40
     - extracted
     - A
     - 21.0
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 21.4
     -
     -
     -
   * - start-up after a 1 us rail ramp (ns)
     - at most 2000
     - extracted
     - A
     - 898
     - 1257
     - 1498
     - 610
   * -
     -
     - schematic
     - B
     - 893
     - 1249
     - 1434
     - 606
   * - start-up of the core alone (ns)
     - at most 2000
     - extracted
     - E
     - 897
     -
     - 1500
     - 608
   * - reference current at the end of start-up (uA)
     - at least 10
     - extracted
     - A
     - 56.0
     - 63.6
     - 35.9
     - 47.5
   * - common-gate drain-gate peak over a hard AC-ground copy, stretch
     - at most 0.999
     - extracted
     - A
     - 0.951
     - 0.956
     - 0.910
     - 0.944
   * -
     -
     - schematic
     - B
     - 0.936
     - 0.933
     - 0.905
     - 0.933

Every bound row that has a value is met. The model's rows are not yet measured and stand in
signoff/pending. The rows bound at tt alone have no other corners. The model's P1dB is
compared with the extracted transistors at tt and ss_hot only. Run E holds the core alone at its
own corners (tt, ss_cold and ff_cold).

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

The gain rises by up to 0.3 dB at tt before it compresses. At P1dB the lowest sg13_lv
drain-source voltage is 0.10 V at tt and 0.13 V at ss_hot (run D).

.. image:: ampm.png
   :alt: AM-AM and AM-PM against available input power, with the envelope model where it exists

The phase is taken relative to the lowest level of each corner. Note that the 30 ns coarse levels
read up to about 2 degrees of phase below the 80 ns fine steps at the same input power, so the
fine pass is the one to use for AM-PM. Where the model bench has run, its AM-AM and AM-PM sweep is
drawn over the transistor points.

Input match and stability
-------------------------

Input and output match are reported, not bound. The figures below are the single point at
1.95 GHz and the sweep from 0.1 to 10 GHz at 50 points a decade on the extracted core (run C).

.. list-table::
   :header-rows: 1

   * - corner
     - S11 (dB)
     - S22 (dB)
     - S21 (dB)
     - smallest mu
     - smallest mu, 1.7 to 2.2 GHz
   * - tt
     - -12.4
     - -2.8
     - 20.31
     - 1.226
     - 1.273
   * - ss_hot
     - -13.6
     - -3.2
     - 20.26
     - 1.207
     - 1.294
   * - ss_cold
     - -13.7
     - -3.6
     - 17.08
     - 1.208
     - 1.366
   * - ff_cold
     - -11.3
     - -2.6
     - 19.68
     - 1.249
     - 1.281

The smallest mu over the whole sweep lies at 0.1 GHz at every corner, where the output bleed
resistor sets it. S22 stays near -3 dB because the output network transforms 50 ohm to the
power stage's load line and not to a conjugate match.

.. image:: sparams.png
   :alt: S11, S21, S22 and mu from 0.1 to 10 GHz at tt

Ground return
~~~~~~~~~~~~~

Every shunt element of the matching returns through vss. The inductance between vss and the
ground of the ports and supplies must therefore stay under 40 pH. With 40 pH, mu stays above 1 at
every corner (1.03 at tt, 1.06 at ss_hot, 1.20 at ss_cold and 1.04 at ff_cold), and with 60 pH it
falls below 1 at every corner except ss_cold, which holds to 80 pH. These figures are from a scan
of the sparams testbench in 20 pH steps on the extracted core, recorded in README.md (section
Ground return). The bench itself prints mu with 0.1 and 0.2 nH of return (run C).

.. list-table::
   :header-rows: 1

   * - corner
     - smallest mu, 0.1 nH
     - smallest mu, 0.2 nH
   * - tt
     - 0.717
     - 0.300
   * - ss_hot
     - 0.725
     - 0.316
   * - ss_cold
     - 0.932
     - 0.590
   * - ff_cold
     - 0.748
     - 0.341

Linearity
---------

The two-tone test holds tones 5 MHz apart, centred on 1.95 GHz. IMD3 is the worse of the two
third-order products relative to the mean tone power. The model's record is its complex envelope,
and the transistors' record is the passband output, demodulated at the carrier. The spectra below
are taken over whole envelope periods after 400 ns of settling.

.. image:: twotone.png
   :alt: two-tone spectra of the envelope model and of the extracted transistors

Start-up and quiescent power
----------------------------

The idle bench ramps all three supply pins from 0 to the corner's supply in 1 us with the input
terminated and runs for 3.5 us. Start-up is the time from the rail passing 90 % until the
power-stage current stays within 5 % of its final value. The bench prints start-up and quiescent
power only when the reference current at the end of the run is at least 10 uA, so a reference left
in its zero-current state fails both rows. Quiescent power counts all three supply pins.

Supply sensitivity
------------------

The supply bench applies the same AC ripple to vdd, vdd_drv and vdd_pa and sweeps it from 1 Hz to
10 MHz. The figure is the largest relative change of the power-stage quiescent current per relative
change of the rail, which is the magnitude of the AC current in vdd_pa over Iq, times vdd over
the magnitude of the ripple. At tt the power-stage gate moves by 2.9 mV per volt of ripple at
10 MHz (run A).

Common-gate stress relief
-------------------------

The stress bench runs the amplifier beside a copy whose common-gate gates are each held to vss by
four 133 pF cap_cmim, which makes them hard AC grounds. Both are driven with the same staircase
around each copy's own P1dB. The figure is the peak common-gate drain-gate voltage of the
amplifier at P1dB over that of the copy. A ratio below 1 means the feedback network moves part of
the drain swing off the common-gate device. The gate-to-drain ratio at the carrier is 0.12 on the
driver and 0.10 on the power stage at tt (run C).

Core layout
-----------

The core covers 188 533 um2 (about 1015 um by 186 um). ``signoff run signoff/core.toml`` reports
zero DRC errors and an LVS match.

.. image:: core_layout.png
   :alt: layout of the drawn core

Not characterised
-----------------

The following are outside the figures above. The open items also stand in signoff/pending.

- P1dB misses 8 dBm at the hot crossings on the extracted core: 6.47 dBm at fast, 1.8 V, 85 C,
  6.70 dBm at slow, 1.8 V, 85 C with low-resistance passives, 7.19 dBm (PAE 11.7 %) at fast,
  2.2 V, 85 C, and 7.48 dBm at typical, 1.8 V, 85 C. The crossings and their commands are listed
  in doc/crossings.rst.
- The peak sg13_lv drain-source voltage passes 1.3 V at slow, 2.2 V, -40 C on the extracted core
  (1.317 V at P1dB and 1.363 V on the last overdrive step). The last overdrive step also reaches
  1.341 V at slow, 1.8 V, -40 C with low-resistance passives and 1.304 V at typical, 2.2 V,
  -40 C.
- The cg_bias loop loses its headroom at slow, 1.8 V, 85 C with low-resistance passives
  (schematic), so cg_bias follows the rail there. Supply sensitivity at that crossing is
  0.27 %/%.
- A ground return above 40 pH, including the 0.2 nH that the design aims at, is not supported
  (see Ground return).
- The extraction holds capacitance only, so the core's wiring resistance and inductance are in
  no testbench. This matters most in the low-impedance feedback arms (10 pF and 1.2 ohm on the
  power stage).
- Noise is not simulated. There is no figure for the output noise in a receive band or for the
  noise figure.
- Harmonic output power is not measured. The sparams testbench prints only the common-gate
  gate-to-drain ratio and phase at 2f0 and 3f0.
- Load mismatch and ruggedness into a load other than 50 ohm are not run.
- The core has no ESD protection, and none is characterised.
- The coils are lumped models with a Q of 10 and are not drawn. No package or bond wire is
  modelled.
- Mismatch is run at tt alone and only on the sparams and idle testbenches.
- There is no power-down input and no defined wake-up, and there is no differential version.

Plots
-----

The plots are drawn by doc/plots.py, and each names its run and netlist in a line at its foot.
``make plots`` extracts the core, runs compression at tt and ss_hot and sparams at tt with
``signoff sim`` on the extracted core, and then draws the figures. Because every ``signoff sim``
of a bench empties that bench's run folder, each run is copied to build/plots before the next. The
model sweep and the two-tone records are read from the model bench's run folder
(build/signoff/bitkeel.sim.model/spec/model/tt), and doc/plots.py stops with an error naming any
record that is missing. doc/core_layout.png is drawn by ``make plot``.
