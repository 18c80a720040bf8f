bitkeel datasheet
=================

bitkeel is a two-stage cascode power-amplifier driver for 1.95 GHz with its own bias, delivered as
IP for IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and drives
a 50 ohm load from a 50 ohm source. At typical it has 21.7 dB of gain and 9.6 dBm of
output-referred 1 dB compression (P1dB) at 22.4 % power-added efficiency, and it draws 19.2 mW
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
start-up (its resistor an rppd half in series with an rsil half, so that the current holds up in
the cold), the cg_bias generator, the cascoded replicas that set both stage currents through rhigh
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
     - 0.84 mA
   * - vdd_drv
     - supply
     - driver drain through Ld
     - 3.32 mA
   * - vdd_pa
     - supply
     - power-stage drain through Lp
     - 5.45 mA
   * - vss
     - ground
     - ground and substrate, and the return of every shunt element of the matching
     -

The three supply pins must be joined to the one rail in use. They are separate so that each
branch can be measured and routed apart. The currents are the means over the last 200 ns of
the idle record of ``signoff run signoff/bitkeel.toml`` at tt on the extracted core (run A), with
the vdd pin taking what the total leaves.

Operating conditions
--------------------

The amplifier is specified from 1.8 to 2.2 V and from -40 to 85 C, at 1.95 GHz between 50 ohm
ports, with the return from vss to the ground of the ports and supplies under 20 pH (see Ground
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
     - ``signoff run signoff/bitkeel.toml``, the whole run with its faults (model rows on the
       model fitted at each corner)
     - extracted core
   * - B
     - ``signoff sim signoff/bitkeel.toml BENCH --corner CORNER --schematic``, with
       ``--samples 20`` for the mismatch rows
     - schematic
   * - E
     - ``signoff run signoff/core.toml``
     - extracted core alone, with coil drain loads
   * - G
     - ``make twotone-transistor`` and ``make twotone-transistor CORNER=ss_hot``
     - extracted core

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
     - 21.73
     - 19.63
     - 20.92
     - 23.63
   * -
     -
     - schematic
     - B
     - 19.87
     - 17.95
     - 19.09
     - 21.55
   * - gain, worst of 20 mismatch samples (dB)
     - at least 14
     - extracted
     - A
     - 19.86
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 19.16
     -
     -
     -
   * - stability, smallest mu from 0.1 to 10 GHz
     - above 1
     - extracted
     - A
     - 1.216
     - 1.207
     - 1.208
     - 1.154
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
     - 9.55
     - 8.56
     - 10.53
     - 10.22
   * -
     -
     - schematic
     - B
     - 9.64
     - 8.57
     - 10.71
     - 10.42
   * - PAE at P1dB (%)
     - at least 12
     - extracted
     - A
     - 22.4
     - 21.2
     - 29.5
     - 22.7
   * -
     -
     - schematic
     - B
     - 22.0
     - 20.6
     - 29.3
     - 22.6
   * - peak sg13_lv drain-source voltage at P1dB (V)
     - at most 1.3
     - extracted
     - A
     - 1.12
     - 1.11
     - 1.24
     - 1.12
   * -
     -
     - schematic
     - B
     - 1.13
     - 1.11
     - 1.26
     - 1.14
   * - peak sg13_hv drain-source voltage at P1dB (V)
     - at most 3.3
     - extracted
     - A
     - 1.86
     - 1.61
     - 1.74
     - 2.10
   * -
     -
     - schematic
     - B
     - 1.87
     - 1.62
     - 1.75
     - 2.12
   * - bias settling per compression step (ns)
     - at most 60
     - extracted
     - A
     - 5.6
     - 5.6
     - 6.0
     - 5.5
   * -
     -
     - schematic
     - B
     - 5.6
     - 5.6
     - 5.9
     - 5.6
   * - two-tone IMD3, total output 3 dB below P1dB (dBc)
     - at most -25
     - model on extracted
     - A
     - -27.36
     - -26.77
     - -27.70
     - -28.29
   * -
     -
     - model on schematic
     - B
     - -27.38
     - -27.06
     - -26.70
     - -28.06
   * - two-tone IMD3 at P1dB, stretch (dBc)
     - at most -25
     - model on extracted
     - A
     - -14.64
     - -15.40
     - -10.64
     - -16.21
   * -
     -
     - model on schematic
     - B
     - -14.72
     - -15.43
     - not reached
     - -15.80
   * - model P1dB less transistor P1dB (dB)
     - -0.5 to 0.5 at tt and ss_hot
     - model on extracted
     - A
     - -0.070
     - -0.055
     - -0.062
     - -0.073
   * -
     -
     - model on schematic
     - B
     - -0.060
     - -0.058
     - -0.036
     - -0.065
   * - two-tone IMD3 of the transistors at the model's level (dBc)
     - reported, not bound
     - extracted
     - G
     - -27.23
     - -26.52
     -
     -
   * - power-stage quiescent current per VDD, DC to 10 MHz (%/%)
     - at most 0.3
     - extracted
     - A
     - 0.165
     - 0.161
     - 0.211
     - 0.195
   * -
     -
     - schematic
     - B
     - 0.184
     - 0.179
     - 0.234
     - 0.187
   * - quiescent power (mW)
     - at most 40
     - extracted
     - A
     - 19.2
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 19.2
     -
     -
     -
   * - quiescent power, worst of 20 mismatch samples (mW)
     - at most 40
     - extracted
     - A
     - 20.9
     -
     -
     -
   * -
     -
     - schematic
     - B
     - 20.4
     -
     -
     -
   * - start-up after a 1 us rail ramp (ns)
     - at most 2000
     - extracted
     - A
     - 902
     - 1284
     - 1477
     - 600
   * -
     -
     - schematic
     - B
     - 897
     - 1286
     - 1389
     - 584
   * - start-up of the core alone (ns)
     - at most 2000
     - extracted
     - E
     - 901
     -
     - 1477
     - 598
   * - reference current at the end of start-up (uA)
     - at least 10
     - extracted
     - A
     - 55.5
     - 53.2
     - 41.2
     - 57.6
   * - common-gate drain-gate peak over a hard AC-ground copy, stretch
     - at most 0.999
     - extracted
     - A
     - 0.935
     - 0.906
     - 0.925
     - 0.940
   * -
     -
     - schematic
     - B
     - 0.920
     - 0.892
     - 0.918
     - 0.923


Every bound row is met. The rows bound at tt alone have no other corners. The model's P1dB is
bound against the transistors at tt and ss_hot only, and printed at the other corners. Run E holds
the core alone at its own corners (tt, ss_cold and ff_cold). At ss_cold on the schematic two tones
cannot deliver P1dB of total output through the model's held output, so the stretch figure there
is not reached.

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

The gain rises by 0.17 dB at tt, 0.15 dB at ss_hot, 1.1 dB at ss_cold and 0.04 dB at ff_cold
above its value at -25 dBm before it compresses. At P1dB the lowest sg13_lv drain-source voltage is
0.11 V at tt and 0.12 V at ss_hot (run A).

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
     - -12.3
     - -2.0
     - 21.73
     - 1.216
     - 1.216
   * - ss_hot
     - -13.5
     - -2.5
     - 19.63
     - 1.207
     - 1.272
   * - ss_cold
     - -13.7
     - -2.2
     - 20.92
     - 1.208
     - 1.220
   * - ff_cold
     - -11.3
     - -1.5
     - 23.63
     - 1.154
     - 1.154

The smallest mu over the whole sweep lies in the band at tt and ff_cold, and at 0.1 GHz, where
the output bleed resistor sets it, at ss_hot and ss_cold. S22 stays near -2 dB because the output
network transforms 50 ohm to the power stage's load line and not to a conjugate match.

.. image:: sparams.png
   :alt: S11, S21, S22 and mu from 0.1 to 10 GHz at tt

Ground return
~~~~~~~~~~~~~

Every shunt element of the matching returns through vss. The inductance between vss and the
ground of the ports and supplies must therefore stay under 20 pH. With 20 pH, mu stays above 1 at
every corner (1.10 at tt, 1.18 at ss_hot, 1.12 at ss_cold and 1.02 at ff_cold), and with 40 pH it
falls to 0.995 at tt and 0.90 at ff_cold. These figures are from ``signoff sim
signoff/bitkeel.toml sparams --corner CORNER --at lreturn=20p`` (and 40p) on the extracted core,
run once. The bench itself prints mu with 0.1 and 0.2 nH of return (run A).

.. list-table::
   :header-rows: 1

   * - corner
     - smallest mu, 0.1 nH
     - smallest mu, 0.2 nH
   * - tt
     - 0.676
     - 0.270
   * - ss_hot
     - 0.834
     - 0.452
   * - ss_cold
     - 0.748
     - 0.344
   * - ff_cold
     - 0.531
     - 0.077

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
of the compression sweep, up to the first coarse level 4.5 dB above the coarse P1dB. The model's
P1dB from its own CW sweep then lies 0.04 to 0.07 dB below the transistors' fine-pass P1dB at every
corner (run A), and the fitted gain follows the levels within 0.03 dB except at ss_cold (0.13 dB).

The extracted amplifier's own two-tone transient (run G) checks the model on a figure that it was
not fitted to. At the model's input level it reads -27.23 dBc at tt against the model's
-27.36 dBc, and -26.52 dBc at ss_hot against -26.77 dBc.

.. image:: twotone.png
   :alt: two-tone spectra of the envelope model and of the extracted transistors

At P1dB of total output the model reads -10.6 to -16.2 dBc, so the stretch row is missed by about
9 dB or more. The gain's own expansion before compression, which also holds P1dB up, sets this
(doc/design_notes.rst, section IMD3 at ss_cold and ff_cold).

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
the magnitude of the ripple. At tt the power-stage gate moves by 3.1 mV per volt of ripple at
10 MHz (run A).

Common-gate stress relief
-------------------------

The stress bench runs the amplifier beside a copy whose common-gate gates are each held to vss by
four 133 pF cap_cmim, which makes them hard AC grounds. Both are driven with the same staircase
around each copy's own P1dB. The figure is the peak common-gate drain-gate voltage of the
amplifier at P1dB over that of the copy. A ratio below 1 means the feedback network moves part of
the drain swing off the common-gate device. The gate-to-drain ratio at the carrier is 0.11 on the
driver and 0.08 on the power stage at tt (run A).

Core layout
-----------

The core covers 214 669 um2 (about 1015 um by 212 um). ``signoff run signoff/core.toml`` reports
zero DRC errors and an LVS match.

.. image:: core_layout.png
   :alt: layout of the drawn core

Not characterised
-----------------

The following are outside the figures above. The open items also stand in signoff/pending.

- P1dB misses 8 dBm at the hot crossings on the extracted core: 6.76 dBm at fast, 1.8 V, 85 C,
  7.48 dBm at fast, 2.2 V, 85 C, 7.36 dBm at slow, 1.8 V, 85 C with low-resistance passives, and
  7.76 dBm at typical, 1.8 V, 85 C. The crossings and their commands are listed in
  doc/crossings.rst.
- The peak sg13_lv drain-source voltage passes 1.3 V on the last overdrive step, 3 dB above P1dB,
  at slow, 2.2 V, -40 C on the extracted core (1.370 V), at slow, 1.8 V, -40 C with low-resistance
  passives (1.326 V) and at typical, 2.2 V, -40 C (1.309 V). At P1dB it stays at 1.295 V or below.
- The cg_bias loop loses its headroom at slow, 1.8 V with low-resistance passives, at 85 C and at
  -40 C (schematic), so cg_bias follows the rail there. Supply sensitivity at those crossings is
  0.23 and 0.27 %/%.
- A ground return above 20 pH, including the 0.2 nH that the design aims at, is not supported
  (see Ground return).
- Two-tone IMD3 (model) misses -25 dBc at fast, 2.2 V, -40 C with high-resistance passives
  (-24.75 dBc) and reads -25.05 dBc at slow, 2.2 V, -40 C. Every other crossing reads -27.1 to
  -30.3 dBc.
- The envelope model has no memory, so it gives equal lower and upper products. The transistors'
  own two-tone transient is run at tt and ss_hot only (run G), and the model is not checked
  against it at ss_cold and ff_cold.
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
model sweep and the two-tone records are read from run/, where ``make model`` and ``make
twotone-transistor`` leave them, so those two run first. doc/plots.py stops with an error naming
any record that is missing. doc/core_layout.png is drawn by ``make plot``.
