Design notes
============

Each design failure met while building the first-cut amplifier is recorded here with its cause and
fix. Figures are from the schematic at tt unless a corner is named, taken with
``signoff sim signoff/bitkeel.toml BENCH --corner CORNER``.

Power stage compressed at 5.5 dBm
---------------------------------

The first power stage (lv 200u/0.13u at 5 mA, 25 uA/um, hv 800u/0.45u) reached only 5.5 dBm of
output P1dB, with the gain falling steadily from -18 dBm of input. Stage-by-stage fundamentals from
the coarse pass showed the driver nearly linear and the power stage losing its voltage gain, while
the lv drain-source voltage fell to 0.2 V at the current peaks. The lv device was running out of
headroom at high current density, and the class-AB gain had no expansion to offset it.

Doubling the hv device to 1600u (with the shunt capacitor scaled to keep k) left P1dB at 5.0 dBm, so
the hv gate-source rise was not the limit. Doubling the lv device to 400u at the same 5 mA
(12.5 uA/um) raised P1dB to 8.4 dBm, and halving the lv device in the cg replica stack lifted the
quiescent common-gate source from 0.6 V to about 0.7 V, which gave 9.3 dBm at 20.0 dB of gain.
The power replica was widened to 4.6u to keep 5 mA.

Common-gate feedback ratio three times the design value
--------------------------------------------------------

With the shunt capacitors sized from Cgd / k less 0.2 Cgs (1.0 pF and 1.64 pF) and 28 ohm of damping,
the .ac point read a gate-to-drain ratio of 0.15 on the driver and 0.35 on the power stage. The
power stage's effective coupling into its gate is larger than its overlap Cgd, and the damping
resistor is comparable to the 50 ohm reactance of the shunt arm. The shunt capacitors were raised
to 1.26 pF and 5 pF, with about 10 ohm of damping on the power stage, giving 0.13 and 0.14.

Supply sensitivity at the limit at 10 MHz
-----------------------------------------

The supply bench read 0.285 %/% at 10 MHz, close to the 0.3 %/% limit, while the power-stage gate
moved only 2.8 mV per volt of ripple. Most of the current in vdd_pa at 10 MHz was displacement
current through Lp and the 9.8 pF output series capacitor into the load. The output network was
re-proportioned with a 5 pF series arm and a 0.25 pF shunt arm (Lp 6.4 nH), keeping the load line,
and the sensitivity fell to 0.185 %/%.

Stability factor near 1 at 0.1 GHz
----------------------------------

With the output port reaching the load only through capacitors, the output port is almost lossless
at low frequency, so mu tends to 1 / |S22|, which is 1 within the model's losses. A 1 kohm bleed
resistor from rf_out to vss holds |S22| at about 0.9 there, at a cost of about 0.2 dB at 1.95 GHz,
and mu_min is 1.106 at tt.

Replica currents 16 % high
--------------------------

Replica diodes of 2u against cs fingers of 5u gave mirror ratios of 69.6 and 115.8 instead of 60
and 100, from the narrow-width shift of the small devices. The replicas were widened to 2.3u at the
same lengths (60.2 and 99.8).

Uncascoded cg-bias source in triode at ss_hot
---------------------------------------------

The iout_cg output has only about 0.14 V across it at ss_hot. At 80u/1u it fell into triode and
cg_bias moved 0.32 V per volt of vdd. The reference's pmos devices were widened to 240u/1u
(0.2 uA/um).

Start-up slowed by the output gate filter
-----------------------------------------

A 50 kohm filter resistor into the output pmos gates rejected 10 MHz ripple well but pushed start-up
at ss_cold to 2.3 us, over the 2 us limit. The filter is now 3 kohm of rhigh onto 20 pF to vdd, and
start-up at ss_cold is 1.24 us in the block bench and 1.36 us in the whole amplifier (idle bench), inside the 2 us limit but above the 1 us target.

Stimulus functions rejected by ngspice
--------------------------------------

The first compression deck built its staircase from .func definitions with conditional expressions
whose branches called other functions, and ngspice stopped with "no such function". The envelope
is now written with min, max and the unit step u(), without conditionals inside functions.

cg_bias source in triode at 1.8 V
---------------------------------

With cg_bias taken from the top of a replica stack fed by xp10, the source had 76 mV across it at
ss_hot against a saturation voltage of 160 mV, so cg_bias followed the rail and the supply bench
read 0.597 %/% at ss_hot and 0.356 %/% at ss_cold (schematic). Halving the common-gate density to
3.125 uA/um lowered cg_bias by 66 mV at tt but only 36 mV at ss_hot, which still left the source
48 mV short of saturation. A wider source does not help, because the saturation voltage of an hv
pmos stays above 125 mV at ss_hot however wide it is drawn, while cg_bias must sit within about
0.1 V of the 1.8 V rail to keep the common-gate source near 0.7 V.

xp10 now drives the drain of the hv replica xm3 (iin_cg), which sits near 1 V, and never cg_bias.
xm3's gate is the node cg_loop, held by the pmos follower xm6 from iin_cg, so the loop sets cg_loop
to the level at which xm3 and the lv diode xm4 carry exactly the reference current. cg_loop is
pulled up by the rppd resistor xr3, whose current (5 to 50 uA over the corners) the follower
absorbs. xr4 and xc4 (10 kohm, 10 pF) filter cg_loop into cg_bias and carry no DC current, so the
ripple that the loop leaves above 1 MHz stays off the common-gate gates. xm4 was widened to 1.25u
to bring the power-stage common-gate source back to 0.70 V at tt, because xm3 now runs at a lower
drain-source voltage than the rf devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - cg_bias (V)
     - Mid of the power stage (V)
     - VDS less VDSAT of xp10 (V)
     - VDSAT of xp10 (V)
   * - tt
     - 1.588
     - 0.704
     - 0.860
     - 0.135
   * - ss_hot
     - 1.710
     - 0.744
     - 0.408
     - 0.160
   * - ss_cold
     - 1.686
     - 0.732
     - 0.682
     - 0.103
   * - ff_cold
     - 1.470
     - 0.667
     - 1.249
     - 0.108

The first cut held the common-gate source at 0.697, 0.690, 0.714 and 0.659 V at the same corners.
The source now tracks the lv threshold of xm4, so it rises by 54 mV at ss_hot, where the earlier
value was pulled down by the starved source, and by 18 mV at ss_cold.

The xm6 pull-up cannot be a saturated source at ss_hot, where cg_loop sits 90 mV below the rail.
Its ripple is removed by the loop below 1 MHz and by xr4 and xc4 above. The idle bench prints
cg_source_spare_v as vdd less v(iout_cg) less 0.2 V, because xp10's saturation voltage stays below
0.17 V at every corner. bench/bias_headroom.sp reads the true margins by device probes. It is run
outside CI with ``signoff sim crossings/crossings.toml bias_headroom --corner CORNER --schematic``.

Replicas at the wrong drain-source voltage
------------------------------------------

The power-stage replica was a diode at 0.56 V of drain-source voltage while the rf device sat at
0.69 V, an 8 % systematic error in the power-stage current, and the width of both replicas had
been trimmed to bring the ratios back. Each replica is now one finger of its rf device (5u at
l=0.13u for the power stage, 5u at l=0.2u for the driver) under an hv cascode replica whose gate is
cg_bias, so its drain follows the rf device's common-gate source. Because that drain sits above the replica's own
gate, the loop is closed by an hv nmos follower from the replica's input node to its gate (xm10,
xm7). The follower's drain is fed by an hv nmos from cg_bias (xm13, xm12), which keeps rail ripple
off the follower and holds the replica gates low until cg_bias is up. One finger needs 62.5 uA for
the power stage and 125 uA for the driver, so xp8 and xp6 are 1.25 and 2.5 times xp1.

The cascode replicas first ran at the rf density and sat 17 mV below the rf source, because they
see about 0.5 V of drain-source voltage against 1.3 V, which read 101.1 and 60.4 at tt. They now
run at two thirds of the rf density.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power stage over reference
     - Driver over reference
   * - tt
     - 99.47
     - 59.79
   * - ss_hot
     - 98.88
     - 59.53
   * - ss_cold
     - 99.28
     - 59.70
   * - ff_cold
     - 100.09
     - 60.04

The design ratios are 100 and 60. Over the 20 mismatch samples at tt the power-stage ratio spreads
with a sigma of 7.0 %, because a single 5u finger carries the whole replica. The worst quiescent
power over the same samples is 18.6 mW, against 18.8 mW in the first cut. At ss_hot the cascodes
of the xp8 and xp6 outputs sit at the edge of saturation (19 mV and -6 mV of margin), because the
follower lifts iout_pa and iout_drv to about 1.25 V. Moving pcascode up by shortening xr2 to 9.3u
gained only 15 mV there and took the same from the lower copies, so xr2 was kept.

Replica loop peaking at 5 MHz
-----------------------------

The first replica loops had 10 pF on the input node, 0.5 pF on the replica gate, followers at 2 to
4 uA with their drains on vdd, and cg_bias taken straight from the cg_loop follower. The supply
bench peaked near 5 MHz with 0.36 to 0.47 %/% at every corner (schematic). The follower's pole lay
close to the loop's unity-gain frequency, the rail reached the replica input nodes through the
followers' gate-drain capacitance, and the pull-up resistor of the cg_loop follower fed the rail
straight into cg_bias. The replica gates now carry 3.8 pF, the followers run at about 15 uA from
xm12 and xm13, and cg_bias is filtered as described above. A current step into each input node
settles with at most 5.3 % overshoot (driver, ss_cold) at every corner. The bias rail then draws
454 uA at tt and 487 uA at ss_hot.

Supply sensitivity at 10 MHz
----------------------------

The supply bench reads 0.193, 0.166, 0.259 and 0.224 %/% at tt, ss_hot, ss_cold and ff_cold
(schematic), the worst value at 10 MHz except at ss_hot, against 0.05 to 0.06 %/% at DC. With both
power-stage gates held at AC ground in a scratch copy of the bench, the 10 MHz figure is still
0.146, 0.220 and 0.169 %/% at tt, ss_cold and ff_cold. That part is the displacement current of the output network
and the drain's coupling into the common-gate source, so the bias cannot bring ss_cold and ff_cold
below 0.2 %/% alone.

The crossing at ss_cold and 2.2 V reads 0.326 %/% at 10 MHz (schematic), over the 0.3 %/% limit,
with 0.265 %/% left when both power-stage gates are held at AC ground. The first cut read 0.289 %/%
there, because its cg_bias ripple at 10 MHz partly cancelled the drain's coupling.

Start-up held back by the output gate filter
--------------------------------------------

After its start-up pulse the reference still has to discharge the 20 pF output gate filter (xc4)
through 3 kohm, and at low current the beta multiplier grows slowly, so start-up took 1.30 us at
ss_cold (schematic). Halving xc4 to 10 pF gave 0.94 us but raised the supply sensitivity at ff_cold
to 0.306 %/%. The start-up circuit now also pulls pfilter down (xs6, 4u/1u) while the start node is
high, which gives 323, 717, 792 and 89 ns at tt, ss_hot, ss_cold and ff_cold. The power-stage
current overshoots to 8.2 mA at ss_hot before it settles.

Common-gate devices at half density
-----------------------------------

The common-gate devices were doubled to 1600u and 960u (3.125 uA/um) to lower cg_bias. With the
first-cut bias and matching unchanged, S21 at tt fell from 20.0 to 13.8 dB and P1dB to 8.33 dBm at
tt and 7.29 dBm at ss_hot (schematic), because the larger devices detune the interstage and output
networks. With the bias described above the compression bench reads 8.45 dBm and 13.3 dB of
small-signal gain at tt and 7.56 dBm at ss_hot. The 0.4 dB of gain below the first-cut bias at tt
comes from the driver current, now 3.04 mA against 3.28 mA, which the width-trimmed diode replica
delivered with the wider common-gate device (64.5:1 instead of 60:1).


P1dB at ss_hot limited by the lv knee
-------------------------------------

At ss_hot the first cut reached 7.33 dBm against the 8 dBm limit. At the current peak the lv
drain-source voltage of the power stage fell to about 0.12 V, because the hv gate-source voltage
rose with the current and the common-gate gate dipped with the drain. The compression bench now
prints this rise as hv_vgs_rise_v, the peak gate-source voltage of the power-stage hv device over a
step less its value at the operating point, interpolated at P1dB. Note that it includes the
excursion of the hv device into triode at the current peak, so it reads near 0.6 V even at the
lower density.

Both common-gate devices now run at 3.125 uA/um (power stage 1600u, driver 960u, cg replica 16u),
half the first cut's density. Alone, with the first cut's networks, this doubled k to 0.23 and cost
6 dB of gain, so the networks and the loads were retuned (next sections). A lower k on the power
stage helps P1dB, because the gate then dips less with the drain. Raising the shunt arm from 10 pF
(k 0.12) to 20 pF (k 0.06) gave +0.33 dB at ss_hot, but start-up limits the arm to 10 pF (below).
A wider lv device (600u at 8.3 uA/um, replica scaled to 6.9u) gave 9.18 dBm at ss_hot but cost
2.7 dB of gain and took the lv crest to 1.30 V, so it was not kept. Moving Lp between 4.6 and 6.4 nH
or removing the output shunt capacitor moved P1dB by less than 0.2 dB.

The compression figures with every change of this and the following sections are below
(schematic, fine pass at 5 ps).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB (dBm)
     - Gain (dB)
     - PAE (%)
     - lv peak (V)
     - hv peak (V)
     - lowest lv VDS (V)
     - hv VGS rise (V)
   * - tt
     - 9.61
     - 17.43
     - 21.1
     - 1.18
     - 2.01
     - 0.085
     - 0.60
   * - ss_hot
     - 8.54
     - 17.18
     - 19.2
     - 1.17
     - 1.71
     - 0.105
     - 0.59
   * - ss_cold
     - 10.68
     - 14.58
     - 26.5
     - 1.26
     - 1.96
     - 0.053
     - 0.67
   * - ff_cold
     - 10.09
     - 16.81
     - 21.3
     - 1.16
     - 2.29
     - 0.071
     - 0.58

P1dB at ss_hot is 0.16 dB short of the 8.7 dBm target that leaves room for extraction.

Gain lost with the half-density common-gate devices
---------------------------------------------------

With only the hv devices widened, S21 at tt fell from 20.0 dB to 13.9 dB. The driver accounts for
4.5 dB of it and the power stage for 1.2 dB. With its common-gate gate held at AC ground the driver
still lost 2.5 dB, so most of the loss is the wider device itself and not the feedback. Ld was
retuned from 15.4 nH to 12 nH and Lp from 6.4 nH to 5.3 nH for the larger drain capacitance, and
the interstage resistor was raised from 615 ohm to 1.8 kohm. S21 is now 17.4 dB at tt, short of
the 18.5 dB target, 17.2 dB at ss_hot and 14.5 dB at ss_cold, where the reference runs at 33 uA.
The worst of the 20 mismatch samples at tt is 16.0 dB.

lv drain crest above 1.3 V with the wide common-gate device
-----------------------------------------------------------

With 0.4 pF or less on the power-stage middle node the lv drain-source peak at P1dB read 1.303 V
at ff_cold and 1.38 V at ss_cold (schematic). A 30 ns CW run at ss_cold showed the cause. At the
current peak the drain falls to about 0.4 V and the hv device is in triode. When the lv device
turns off, the drain rises quickly and the wide channel of the hv device couples that rise into
the middle node, which overshoots about 0.3 V above the level that the gate sets. A 1 pF cap_cmim
from the middle node to vss takes that charge and holds the crest at 1.26 V at ss_cold, at a cost
of about 0.3 dB of gain.

Common-gate shunt arms and start-up
-----------------------------------

A 30 pF power-stage arm with a 5 pF driver arm gave the lowest k (0.04) and the best gain at
ss_cold, but start-up at ss_cold took 2417 ns against the 2 us limit (1841 ns at tt). Every
picofarad of the arms is charged to cg_bias from the reference's 33 uA cg output at ss_cold, which
adds about 56 ns per picofarad. The arms are now 10 pF and 2.5 pF, and start-up at ss_cold is
1701 ns. A cg_bias source with more current would allow larger arms and a lower k.

Ground return
-------------

Every shunt element of the matching returns through vss, while the ports and supplies return to
their own ground. The sparams bench therefore repeats the sweep with a lossless coil of 0.1 nH and
0.2 nH between vss and that ground and prints mu_min_gnd100p and mu_min_gnd200p. The first cut
read 0.87 with 0.1 nH and 0.53 with 0.2 nH at tt (schematic). With the half-density devices and the
first cut's networks it read 0.80 with 0.2 nH, with the minimum near 1.8 GHz.

Moving one group of returns at a time to the port ground in a bench copy showed where the loop
closes (0.2 nH, tt, an intermediate circuit): mu rose from 0.77 to 0.99 for the two common-gate arms, to 0.91 for the
output shunt capacitor and bleed, to 0.84 for the interstage coil and resistor, and not at all for
the input network. A bypass capacitor from vdd_pa or vdd_drv to vss makes it worse (0.51 with
10 pF on either), because the supplies are AC ground at the port ground and the capacitor
resonates with the return coil. The output bleed was lowered from 1 kohm to 500 ohm, which costs
0.4 dB of gain and lifts mu with 0.1 nH above 1 at every corner. The fixed port list leaves no way
to separate the returns inside the amplifier.

A scan in steps of 10 pH gives the largest return inductance that keeps mu above 1 from 0.1 to
10 GHz (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest return inductance
     - mu with 0.1 nH
     - mu with 0.2 nH
   * - tt
     - 0.11 nH
     - 1.065
     - 0.649
   * - ss_hot
     - 0.11 nH
     - 1.087
     - 0.655
   * - ss_cold
     - 0.17 nH
     - 1.208
     - 0.913
   * - ff_cold
     - 0.12 nH
     - 1.117
     - 0.727

0.2 nH is not met at any corner. The minimum sits near 1.9 GHz in every case, and each measure
tried that reached it there (a lower interstage resistor, a lower bleed) cost more gain than
ss_cold can spare.

Feedback networks at the harmonics
----------------------------------

Each common-gate gate is fed from cg_bias through 5 kohm of rppd and returned to vss by a shunt
arm of cap_cmim with a damping rppd in series. The damping resistor adds a phase lead of
arctan(2 pi f R C) to the gate, so at 3f0 the first cut's 28 ohm on 1.26 pF left the driver gate
109 degrees from its drain. Without a return coil mu_min is set by the output bleed at 0.1 GHz and
the in-band minimum is above 1.4, and the damping resistors moved neither by more than 0.01. Each
damping resistor is therefore kept small beside its arm's reactance at 3f0, so that the gate
follows its drain at the harmonics as well as at the carrier. The remaining lead of the driver
gate at 2f0 and 3f0 comes from the middle node, which drives the gate through Cgs, and the damping
resistor does not set it.

.. list-table::
   :header-rows: 1

   * - Network
     - Series
     - Shunt arm
     - Damping
     - Ratio and phase at f0, 2f0, 3f0 (tt)
   * - driver
     - 5 kohm
     - 2.5 pF
     - 3.5 ohm
     - 0.123 at 6 deg, 0.201 at 50 deg, 0.358 at 63 deg
   * - power stage
     - 5 kohm
     - 10 pF
     - 1.2 ohm
     - 0.103 at 4 deg, 0.137 at 22 deg, 0.230 at 23 deg

Compression time step
---------------------

At ss_hot the compression transient was run with its maximum step at 10 ps and at 5 ps, once on
an intermediate circuit (30 pF power-stage arm, both passes halved) and once on the final circuit
(fine pass halved). Both are schematic.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Maximum step
     - P1dB (dBm)
     - Small-signal gain (dB)
     - CPU (s)
   * - intermediate
     - 10 ps
     - 8.407
     - 16.977
     - 67
   * - intermediate
     - 5 ps
     - 8.362
     - 17.104
     - 102
   * - final
     - 10 ps
     - 8.594
     - 17.050
     - 67
   * - final
     - 5 ps in the fine pass
     - 8.544
     - 17.178
     - 83

P1dB moved by 0.045 dB and 0.050 dB, more than 0.03 dB, so the fine pass now runs at 5 ps. The
coarse pass only places the steps and stays at 10 ps. So does the stress bench, whose figure is a
ratio of two copies run with the same step.

The step was then halved once more on the combined circuit (new bias and rf sizes, before the
reference current was raised), in a scratch copy of the deck at ss_hot on the schematic. At 5 ps
P1dB was 8.527 dBm and the small-signal gain 17.440 dB, at 2.5 ps 8.515 dBm and 17.468 dB. P1dB
moved by 0.013 dB, less than 0.03 dB, so 5 ps is kept.


First-cut core layout
---------------------

The first cut of the core was drawn as follows, and the second cut keeps its plan (see below).
layout/core.tcl draws the core in Magic from the kit's device generators, and ``make layout`` writes
build/layout/core.gds. layout/fixup.py then adds the layers that Magic leaves out of the resistors
(EXTBlock over rppd and rhigh, nSD over rhigh, each 0.18 um past the poly). ``make pex`` extracts
capacitance only into build/extracted/core.spice, and signoff/core.toml signs the block off on its
own with the core_idle bench.

Devices are placed in two rows on either side of one routing channel. The bottom row runs along the
bottom edge of the block and holds both cascode pairs, the mirror isolation resistors, the replica
capacitors and both feedback networks. The top row holds the reference's filter capacitors, the
pmos mirror, the cascode bias and the beta multiplier, so the reference sits in the corner farthest
from the rf devices. Each net has one metal3 track in the channel, and every terminal reaches its
track on a metal4 stub. A net used by both rows has a track on each side of the channel, and the two
are joined by a metal4 riser at the left end, where the six ports are labelled on metal3.

Matching follows the mirrors:

- Each rf common-source device, and the power stage's common-gate device, is drawn in two halves
  with its replica diode between them and a dummy on each side of the replica.
- The five 240u pmos mirror devices are drawn in 120u halves, in the order xp1 xp2 xp6 xp8 xp10 and
  back again, between two dummies.
- xn1 sits in the middle of the four 4u units of xn2, with a dummy at each end.

Multi-finger devices have an even finger count, so source fingers are outermost. Sources are
strapped on metal2 across the low ends of the fingers and drains across the high ends. Every device
has its own tap ring with bulk contacts on both sides, and vss is the only net that taps the
substrate. Dummies have every terminal on vss (nmos) or vdd (pmos), and LVS drops them.

The array at the top of layout/core.tcl holds each device's total width, length and finger count
once. Cells are placed by their bounding boxes, so a resize reflows the row. A device drawn in
halves, or a capacitor drawn in several squares, must keep its total in the netlist, because LVS
merges parallel devices before it compares sizes.

doc/core_layout.png is drawn from build/layout/core.gds by layout/plot.py (``make plot``).

.. list-table:: Drawn core
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - core_idle.startup_ns, extracted (limit 2000 ns)
     - 890
     -
     - 1442
     - 610
   * - core_idle.startup_ns, schematic without wire loads
     - 834
     -
     - 1318
     -
   * - sparams.gain_db, extracted core in the amplifier
     - 19.60
     - 19.92
     - 17.68
     - 18.30
   * - sparams.mu_min, extracted core in the amplifier
     - 1.079
     - 1.074
     - 1.072
     - 1.083

The core covers 165 000 um2 (core.area_um2). On the schematic without wire loads, sparams at tt
gives 20.10 dB of gain and a mu_min of 1.106.

Compression at tt on the extracted core gives 12.27 dBm of P1dB and 35.1% PAE against 9.01 dBm and
22.0% on the schematic without wire loads, with 19.61 dB of small-signal gain against 20.15 dB. The
drain minimum at P1dB falls from 0.78 V to 0.40 V and the hv drain-source peak rises from 1.82 V to
2.17 V. The extracted devices are simulated finger by finger with pre_layout=0, which drops the
model's own layout estimates (the hv overlap length is 10 nm shorter and the fringe term is gone),
and the common-gate gate-to-drain ratio at the carrier falls from 0.131 to 0.115 (driver) and from
0.138 to 0.121 (power stage). The cause of the 3.3 dB shift is not analysed further yet. Small-signal
mu_min moves from 0.1 GHz to 10 GHz on the extracted core.

Extracted wiring capacitance is largest on the filter and bias nets (pfilter 0.44 pF, pgate
0.31 pF). On the rf nets it is 0.22 pF on the power stage's middle node, 0.13 pF on pa_out, 0.08 pF
on drv_out, 0.07 pF on pa_in, 0.06 pF on drv_in, and 0.16 pF and 0.12 pF on the two common-gate
gates. The rf devices bring their sources and drains to the channel on 1.5 um stubs, and the rf
current nets have 2 um tracks (3 um for vss and vdd).

20 pF filter capacitor larger than one MIM
------------------------------------------

The gate filter capacitor xc4 (20 pF, 115u by 115u) failed MIM.g, because one MIM may cover at most
5625 um2. Splitting it in the layout alone fails LVS, which compares the summed area and perimeter
of parallel MIMs within 1%. The netlist now holds four 57.5u squares in parallel with the same
area. The added perimeter adds about 90 fF (0.4%).

Estimated wire loads refused by LVS
-----------------------------------

The cparasitic wire loads of core, bias_reference and bias_mirror are ideal capacitors, which LVS
refuses. They were removed, and the extracted layout now carries the wiring capacitance. A
schematic run of the whole amplifier has no wire loads in the core until the amplifier's
configuration takes the layout.

pSD too close to the open gate ends
-----------------------------------

With gate contacts at the top only, the pSD edge of every pmos ended 0.18 um past the bottom gate
end and the tap ring's pSD came within 0.18 um of the nmos gates (pSD.i and pSD.j, 407 markers). The
generators now draw gate contacts at both ends. The lone bottom contact of a short single finger is
under the 0.09 um2 metal1 minimum (M1.d), so it is lengthened over the ring, which has no metal1 on
that side.

Gate straps shorted to every net
--------------------------------

The first extraction put every gate and bulk on one net. The script finds each generated cell's gate
strap and tap ring with Magic's ``select area``, and a query on a narrow box, or for metal1 where
the ring is a tap contact, returned nothing. The gate strap then ran from the origin up to its pad
across the channel. The queries now cover the device's inner width and name the tap contact types,
and the script stops when a strap or ring side is not found.

Probes through the amplifier's hierarchy
----------------------------------------

With the core's layout given to the amplifier's configuration, sparams and compression stopped in
ngspice on ``v(xdut.xcore.xref.rsrc)``. The sign-off tool renames inner nets of the extracted core
(xref_rsrc) for a bench that instantiates the core directly, as core_idle does, but leaves a probe
through the level above unchanged. The run times below come from copies of both decks with the
probes written as ``v(xdut.xcore.xref_rsrc)``, kept under build/.

Run time
--------

CPU times were measured with /usr/bin/time on an 8-core machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - run
     - schematic
     - extracted core
   * - ``signoff run -j 1 signoff/core.toml`` (drc, lvs, pex, three corners, the layout fault)
     -
     - 80 s
   * - sparams at tt, one sample
     - 2.5 s
     - 5.8 s
   * - compression at tt
     - 69 s
     - 820 s

The extracted netlist holds 407 MOS devices against 31 in the schematic, because every finger of a
generated device and every dummy is its own device, so a long transient costs about 12 times as
much. Compression on the extracted core at the four corners alone would take about 55 of the 110
CPU-minutes of a CI run.

Gain at ss_cold under mismatch
------------------------------

With both halves of the second cut combined, every row was met on the schematic, but gain at
ss_cold was 14.22 dB against the 14 dB limit. A review of the changed plan showed that the
one-finger replicas (about 4.8 mV of threshold mismatch on the power replica) move the stage
currents by about 6 % per sigma, and a 20-sample mismatch run at ss_cold (outside CI) read 12.4 to
16.7 dB, 13 samples below 14 dB. Two causes add up. The beta multiplier on long lv devices gives
about 36 % less current at -40 C than at 27 C, which keeps the long-channel gm constant but not the
gm of the short rf devices, and the replica mismatch then moves a stage that already has no margin.

Replicas of four power fingers and two driver fingers alone gave 13.0 to 16.1 dB over the same 20
samples. Shorter beta-multiplier devices (l=0.2u) flattened the current over temperature but
raised its mismatch to about 25 %, so that was not kept. Raising the reference current by 10 %
(rppd 9.75u to 9.2u, 56 uA at tt) with the multi-finger replicas gave 15.6 dB at ss_cold, and a
25 % rise gave 17.2 dB but took P1dB at ss_hot to 8.02 dBm, because P1dB at ss_hot falls as the
quiescent current rises. The 10 % rise is kept (P1dB 8.36 dBm at ss_hot, quiescent power 19.5 mW
at tt, bias rail about 0.77 mA). With it, ``signoff sim signoff/bitkeel.toml sparams --corner
ss_cold --samples 20 --schematic`` reads 14.44 to 17.38 dB.

Extracted fingers as separate devices
-------------------------------------

The extraction lists every finger and dummy as its own device, 407 MOS devices against 31 in the
schematic of the first cut, and the compression bench took 818 CPU-seconds at tt against 69 on the
schematic. layout/merge_fingers.py writes the extracted core again with the fingers of each device
(same nets, model, length and finger width) as one instance with ng fingers and the widths, areas
and perimeters summed, and every parasitic capacitor kept. On the first-cut layout at tt it took
the compression bench to 86 CPU-seconds, and gave P1dB 8.93 dBm and small-signal gain 20.78 dB
against 9.01 dBm and 20.10 dB on the schematic without wire loads.

The netlist with separate fingers gave P1dB 12.27 dBm and gain 19.61 dB on the same layout. The
3.3 dB difference from the merged netlist, whose parameters per device are the sums of the same
fingers, was not explained, and no third extraction was run to decide between them. Every
extracted figure of this project comes from the merged netlist.

Probes through the amplifier into the extracted core
----------------------------------------------------

The sign-off tool renames a probe such as ``v(xcore.xref.rsrc)`` to the extracted net name
(xref_rsrc) when a bench instantiates the core directly, but not a probe through the level above
(``v(xdut.xcore.xref.rsrc)``), and ngspice then stops on the missing vector. The merged netlist
names every net inside a block by its schematic path (xref.rsrc), which ngspice resolves as
xdut.xcore.xref.rsrc, so every bench probes the same names on the schematic and on the extracted
core.

Second-cut core layout
----------------------

layout/core.tcl draws the second-cut netlists: the cg_bias generator and the cascoded replicas of
bias_mirror, the 1200u reference outputs with the start-up device xs6, the 960u and 1600u
common-gate devices with xcmid, and the resized feedback networks. The size array at the top of the
script follows netlist/*.spice. Where two blocks use one instance name, the key carries the block
(xmirror.xr3, xmirror.xc3, xmirror.xc4a).

Each rf device is drawn in two halves along the bottom edge, with its replica fingers between them
and a dummy of two replica fingers on either side of the replica:

.. list-table::
   :header-rows: 1

   * - rf device
     - replica
     - dummies
   * - xdrv.xcs, 120u/0.2u, 24 fingers
     - xm1, 10u, 2 fingers
     - 2 x 10u/0.2u, 2 fingers
   * - xdrv.xcg, 960u/0.45u, 96 fingers
     - xm5, 120u, 12 fingers
     - 2 x 20u/0.45u, 2 fingers
   * - xpa.xcs, 400u/0.13u, 80 fingers
     - xm2, 20u, 4 fingers
     - 2 x 10u/0.13u, 2 fingers
   * - xpa.xcg, 1600u/0.45u, 160 fingers
     - xm9, 120u, 12 fingers
     - 2 x 20u/0.45u, 2 fingers

The feedback resistors, the isolation resistors xr1 and xr2 and the replica followers (xm7, xm12,
xm8, xm10, xm13, xm11) follow the rf devices in the bottom row. The top row holds the reference as
in the first cut, with xs6 among the start-up devices, and then the cg_bias generator (xm3, xm4,
xm6, xmirror.xr3, xr4). The pmos mirror keeps its common-centroid order of halves, now with 600u
halves of xp6 and xp8, between two-finger dummies. The follower xm6 has its own n-well, which its
ring ties to cg_loop.

A MIM of up to 59 um square is four times as tall as a row of 10 um fingers (12 to 13 um), so the 20
capacitors placed beside the devices made the core 1484 um long. The devices are wired on metal1 to
metal4 and a MIM lies on metal5 and TopMetal1, so the capacitors are now laid over devices that are
already placed. Fourteen cover the reference and the cg_bias generator, and six (xcmid, the three
feedback capacitors, xc5 and xc6) cover the feedback resistors and the followers. No capacitor
covers an rf device. Each capacitor's two tabs go to the nearest x at least 1 um from every metal4
stub of its row. Tracks of one width that do not overlap now share a level of the channel, which
shortened the channel from 78 um to 62 um.

.. list-table:: Core area
   :header-rows: 1

   * - layout
     - area (um2)
   * - capacitors beside the devices, one track a net
     - 296 610
   * - capacitors beside the devices, shared levels
     - 274 350
   * - capacitors over the devices, shared levels (core.area_um2)
     - 168 420

The merged extraction holds 46 MOS instances (the 41 of the schematic and five groups of shorted
dummies) from 1005 extracted fingers. Its wiring capacitance is 0.12 pF on drv_in, 0.17 pF on
drv_out, 0.13 pF on pa_in, 0.30 pF on pa_out, 0.20 pF and 0.35 pF on the middle nodes of the
driver and the power stage, and 0.21 pF and 0.31 pF on the two common-gate gates. These are about
twice the first cut's, as the common-gate devices are twice as wide. The largest is 1.12 pF on
pfilter, whose metal5 plates now lie over the pmos mirror's metal4 stubs, against 20 pF of filter.

.. list-table:: core_idle on the second-cut core
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_cold
   * - startup_ns, merged extraction (limit 2000 ns)
     - 485
     - 1188
     - 293
   * - startup_ns, schematic
     - 494
     - 1128
     - 307
   * - iref_ua, merged extraction
     - 56.0
     - 35.9
     - 47.5
   * - pq_mw, merged extraction
     - 19.54
     - 11.24
     - 18.39
   * - bias_lv_stress_v, merged extraction
     - 0.725
     - 0.745
     - 0.682
   * - pa_mirror_ratio, merged extraction
     - 99.43
     - 99.25
     - 100.03

``signoff run signoff/core.toml`` passes drc, lvs, pex, core_startup at the three corners and the
layout fault in 57 to 65 s of user and about 3 s of system CPU time (34 to 39 s elapsed) over
three runs, measured with /usr/bin/time.

Probes renamed on the merged extraction
---------------------------------------

With the merged netlist set as the core's extraction, core_idle stopped in ngspice with
``vector xdut.xref_rsrc is not available``. The sign-off tool rewrites the probes of a bench that
instantiates the core directly to the underscored names of Magic's netlist, and merge_fingers.py
writes the block nets back as xref.rsrc. The bench now places the core one level down, as the
amplifier's benches do, and probes ``v(xdut.xcore.xref.rsrc)``, which reads the same node on the
schematic and on the merged extraction.

Merged netlist fed back into the merge
--------------------------------------

Once signoff/core.toml named core_merged.spice as the core's extraction, ``signoff extract`` copied
that file to build/extracted/core.spice instead of extracting the layout, and make pex merged the
previous merged netlist again (46 fingers into 46 devices), so the layout changes never reached it.
The path is now the variable merged in signoff/core.toml, and make pex passes ``-D merged=``, so that
signoff extract writes Magic's netlist before the merge.

Layout fault refused as a failed build
--------------------------------------

The fault that ties the n-well of xm6 to vdd, with ``build = "make pex"`` and ``fails = "lvs"``, was
refused with ``the fault's build failed, which is no catch (where the build itself must refuse the
fault, give it as command, with says)``. make pex cannot finish on a layout that does not match,
because signoff extract runs the match first and reports ``the layout does not match the schematic:
in the layout, port vdd also has 1 sg13_hv_pmos body``. The fault now runs ``make pex`` as its
command and expects ``the layout does not match the schematic``. The first-cut fault, replicas drawn
at the rf finger width, was removed because the replicas are now rf fingers.

Supply sensitivity on the extracted core
----------------------------------------

The first whole run on the extracted second-cut core read 0.31 to 0.45 %/% of supply sensitivity
at the four corners (0.17 to 0.24 on the schematic), and the power-stage gate moved 10.5 mV per volt
of ripple at 10 MHz at tt against 2.3 mV on the schematic. Two layout paths were found with a scratch
.ac deck that prints the ripple on inner nets, and by tying one net at a time to vdd through 200 pF.

- Every port was labelled at the left edge, so pa_in and pa_out ran side by side along the whole
  channel with 31 fF between them, and pa_out carries the rail's ripple through Lp. The same
  coupling fed the output back to the input at RF. The rf ports now sit over their own devices, and
  the two rf inputs take the lowest tracks of the channel, each on a level of its own with a 3 um
  gap above. pa_in now couples less than 3 fF to pa_out and to every bias net, and the small-signal
  gain at tt rose from 18.3 to 20.3 dB.
- The 20 pF filter on the pmos mirror gates (pfilter) had its net on the bottom plate, which lies
  over the mirror's wiring, with 0.19 pF to vss and 0.1 pF to each output source. The gate filters
  now keep vdd on the bottom plate as a screen (the terminals of xc1, xc2 and xc4 swapped), and the
  filter is 40 pF, with its resistor cut from 3 to 1.5 kohm so that start-up at ss_cold stays at
  1.5 us (core_idle). It read 2.04 us with 40 pF and 3 kohm.

Supply sensitivity on the extracted core is then 0.18 to 0.24 %/% at the four corners.

P1dB at the hot crossings
-------------------------

``make crossings`` on the schematic of the second cut (before the layout fixes above) read P1dB
below the 8 dBm limit at every crossing at 85 C except tt at 2.2 V: 6.57 dBm at ff, 1.8 V, 6.90 dBm
at ss with bcs passives, 7.25 dBm at ff, 2.2 V and 7.54 dBm at tt, 1.8 V. The locked corners do not
hold a hot fast or hot typical point. P1dB falls as the power-stage quiescent current rises, and the
beta multiplier's current rises with temperature, so the hot crossings run the power stage at its
highest current. At ff the common-gate source also sits lowest (0.67 V at ff_cold), which brings
the lv knee closer. Three attempts were made on the schematic, each in a scratch copy.

1. Power-stage quiescent current 17 % lower and driver current 17 % higher (reference outputs xp8
   1000u and xp6 1400u). P1dB rose to 8.31 dBm at tt, 1.8 V, 85 C, 7.29 dBm at ff, 1.8 V, 85 C and
   9.0 dBm at ss_hot, but gain at ss_cold fell from 15.6 to 14.8 dB and its 20-sample minimum to
   14.12 dB. Not kept.
2. The reference resistor in rsil instead of rppd, whose positive temperature coefficient makes the
   current fall with temperature (43, 53 and 47 uA at ss_hot, tt and ss_cold after rescaling). P1dB
   at ss_hot rose to 8.78 dBm, but gain at ss_hot fell to 13.5 dB, P1dB at ff, 1.8 V, 85 C stayed
   at 6.67 dBm, and the lv peak at ss_cold reached 1.36 V. Not kept.
3. The reference current 25 % higher (see gain at ss_cold above) took P1dB at ss_hot from 8.53 to
   8.02 dBm, which confirmed the direction but is the opposite of a fix.

A fix needs the common-gate source level and the power-stage current to move with temperature and
process in opposite ways to today's, which is a change to the bias plan. The hot crossings stay
listed in signoff/pending with their extracted figures (doc/crossings.rst).

Two-tone IMD3 of the extracted amplifier
----------------------------------------

The extracted amplifier's own two-tone transient (bench/twotone.sp, ``make twotone-transistor``)
reads, at tt:

.. list-table::
   :header-rows: 1

   * - level per tone
     - total output
     - IMD3
     - rail power
   * - -17 dBm
     - 6.40 dBm
     - -25.09 dBc
     - 31.2 mW
   * - -14 dBm
     - 8.16 dBm
     - -19.18 dBc
     - 36.1 mW

At -17 dBm per tone the total output lies 3 dB below the extracted P1dB (9.36 dBm), and the
transistors meet the -25 dBc of the model row with 0.09 dB to spare. A maximum step of 2.5 ps reads
-25.19 dBc there, so the 5 ps step of the bench errs 0.1 dB towards failing. Near P1dB (-14 dBm per
tone) the transistors miss the -25 dBc of the stretch row by 5.8 dB. The lower product is the larger
one at both levels, by 0.2 to 0.5 dB. The first envelope period after the tones start reads 1.0 to
1.6 dB worse than the later ones while the bias settles, and the second and third periods agree
within 0.01 dB, so 400 ns of settling is enough at both levels.

These figures are from the design before the power-stage change for IMD3 (next sections). On the
kept design ``make twotone-transistor`` reads -27.23 dBc at tt (-17.96 dBm per tone) against the
model's -27.36 dBc, and ``make twotone-transistor CORNER=ss_hot`` reads -26.52 dBc (-16.83 dBm per
tone) against the model's -26.77 dBc.

Envelope fit over the whole coarse range
----------------------------------------

The first fit took one polynomial in the input amplitude squared through the reference level and
all ten coarse levels (-25 to 0 dBm). Between the three top levels, where the gain falls by 6 dB
while the power rises by 4.4 dB, every degree from 3 to 8 rang. Against the fine-pass P1dB of the
extracted core from the last whole signoff run, the model's P1dB was off by -1.6 to +0.26 dB at tt
and by up to 1.7 dB at ff_cold, and at ss_cold no degree kept the output rising. The gain of a
limiting stage falls like one over the input amplitude, which no low-order polynomial in the
amplitude squared follows over 25 dB.

The fit now stops at the first coarse level 4.5 dB or more above the coarse P1dB, which still covers
the envelope peaks of the two-tone test at P1dB (3 dB above the input P1dB), and the model holds its
output flat beyond. The levels are interpolated monotonically in dB against dBm on a 0.1 dB grid,
and the polynomial (degree 4 to 10, the one closest to that curve) is fitted to the grid, so that it
follows the curve between the sparse top levels. Where a polynomial's output peaks below the top,
the model's top moves down to that peak. On the same records the model's P1dB then lies within 0.11
dB of the fine pass at tt, ss_hot and ff_cold and within 0.05 dB at ss_cold, with the grid followed
to 0.05 dB and 0.6 degrees except at ss_cold (0.21 dB and 4 degrees).

IMD3 at ss_cold and ff_cold
---------------------------

The model bench read two-tone IMD3 of -25.07 dBc at tt, -25.5 at ss_hot, -22.9 at ss_cold and
-24.7 at ff_cold on the extracted core, against the specification's -25 dBc and the -30 dBc that the
design aims at. On the schematic (``signoff sim signoff/bitkeel.toml model --corner C --schematic``)
it was -22.0 dBc at ss_cold and -25.1 at ff_cold. Two causes were separated by setting the fitted
AM-PM to zero in the same fit, which left -29.9 dBc at tt, -24.7 at ss_cold and -28.1 at ff_cold on
the extracted core.

- At ss_cold the reference falls to 35.9 uA (56 uA at tt), because the beta multiplier's current
  goes as 1 / (mobility R squared) and the rppd resistor barely moves with temperature
  (+170 ppm/K). The power
  stage then sits deeper in class AB, and the gain rises by 2.2 dB before it compresses.
- Everywhere the output phase advances by about 11 degrees from -25 to -11 dBm of input, with the
  gain still flat.

Where the phase moves
~~~~~~~~~~~~~~~~~~~~~

A scratch deck (under build/, not a bench) drove the schematic at tt with a 1.95 GHz sine through
50 ohm for 60 ns and took the fundamental's phase at every rf node at -25 and -11 dBm of available
power. The table gives how much each stage's phase advances between the two levels.

.. list-table:: Phase advance from -25 to -11 dBm, tt, schematic (degrees)
   :header-rows: 1

   * - from, to
     - before
     - xcmid removed
     - 1200u cg, 0.5 pF xcmid
   * - drv_in, driver middle node
     - 3.8
     - 4.3
     - 3.9
   * - driver middle node, drv_out
     - 2.0
     - 2.6
     - 2.3
   * - drv_out, pa_in
     - -0.6
     - 0.5
     - 0.1
   * - pa_in, power-stage middle node
     - 3.7
     - 0.7
     - 1.3
   * - power-stage middle node, pa_out
     - 2.5
     - 0.1
     - 1.2
   * - whole amplifier
     - 11.0
     - 7.8
     - 8.4

The interstage contributes nothing. The power stage's share comes almost entirely from xcmid, the
1 pF capacitor on its middle node. The common-gate device runs in weak inversion, so its gm follows
the class-AB current, which rises with the drive. The pole that gm makes with the middle node's
capacitance moves up, and the phase lag it causes at 1.95 GHz shrinks. The driver's share does not
move with a larger driver arm (5 pF), with 1.5 times the driver current or with a 1.2 kohm interstage
resistor, and a 480u driver common-gate device only detunes the drain.

Attempts
~~~~~~~~

Every figure below is from the model bench on the schematic, except where extracted is named. At
ss_cold the bench stopped on the stretch two-tone (see the next section), so its imd3_dbc there was
computed from the bench's own levels.csv with the fit of bitkeel.fit and the same two-tone rule, a
method that reproduced -25.04 dBc against the bench's -25.07 at tt.

1. xcmid removed, with the 1600u common-gate device. IMD3 at tt read -27.7 dBc (-25.1 extracted
   before), with P1dB unchanged at 9.33 dBm. With the reference change of attempt 2 it read -27.7 (tt), -27.5 (ss_hot), -27.6 (ss_cold) and
   -27.9 dBc (ff_cold), but the compression bench put the lv crest at 1.361 V at ss_cold against
   1.3 V, and P1dB at ss_hot fell to 8.28 dBm. Not kept. A 0.5 pF xcmid with the 1600u device read
   1.324 V at ss_cold.
2. Half of the reference resistor in rsil. rsil moves by +3100 ppm/K, so the current now falls less
   in the cold and rises less in the heat. The supply current moved from 6.24 to 7.14 mA at ss_cold
   and from 11.0 to 9.21 mA at ss_hot. IMD3 was -25.6 (tt), -25.0 (ss_hot) and -25.7 dBc
   (ss_cold), P1dB at ss_hot rose from 8.36 to 8.63 dBm and the lv crest at ss_cold was 1.289 V.
   Kept, but not enough alone.
3. The power stage's common-gate device cut from 1600u to 1200u, with xcmid at 0.5 pF and the
   reference of attempt 2. Less channel charge from the drain reaches the middle node, so the crest
   stays low with a smaller capacitor, and less capacitance hangs on the node. Kept.

The kept design reads as follows.

.. list-table:: IMD3 and P1dB of the kept design (model bench)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - imd3_dbc, extracted (limit -25 dBc)
     - -27.36
     - -26.77
     - -27.70
     - -28.29
   * - imd3_dbc, schematic
     - -27.37
     - -27.06
     - -26.6
     - -28.06
   * - imd3_dbc before, extracted
     - -25.07
     - -25.5
     - -22.9
     - -24.7
   * - imd3_p1db_dbc, extracted (stretch, -25 dBc)
     - -14.64
     - -15.40
     - -10.64
     - -16.21
   * - transistor_p1db_dbm, extracted
     - 9.55
     - 8.56
     - 10.53
     - 10.22
   * - p1db_error_db, extracted
     - -0.07
     - -0.06
     - -0.06
     - -0.07

The extracted figures come from ``signoff sim signoff/bitkeel.toml model --corner C`` after
``make pex``. The schematic figure at ss_cold is computed from levels.csv, as above. IMD3 now meets
the specification with 1.8 dB to spare at the worst corner (ss_hot), but misses the -30 dBc that
the design aims at everywhere. With the fitted AM-PM set to zero the first cut read only -29.9 dBc
at tt, so the gain's own curve (its expansion before compression, which also holds P1dB up) limits
IMD3 near -30 dBc even without AM-PM. The stretch figure at P1dB (about -15 dBc) is far from
-25 dBc for the same reason.

The change costs nothing on the transistor rows. P1dB at ss_hot rose from 8.36 to 8.57 dBm on the
schematic, because the power stage draws less current there, and gain at ss_cold rose from 15.6 to
19.1 dB. The reference resistor's twin in bench/reference_twin.inc follows the same split, so that
iref_ua still reads the current. The rsil is drawn without a guard ring (see layout/core.tcl),
because the generator's ring lies 0.2 um from the cell's own EXTBlock, short of the 0.31 um of
EXTB.c. ``signoff run signoff/core.toml`` passes drc, lvs, pex, core_startup and the layout fault.

.. list-table:: Transistor rows of the kept design, schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain_db
     - 19.87
     - 17.95
     - 19.09
     - 21.55
   * - mu_min
     - 1.226
     - 1.207
     - 1.208
     - 1.249
   * - p1db_dbm
     - 9.64
     - 8.57
     - 10.71
     - 10.42
   * - pae_pct
     - 22.0
     - 20.6
     - 29.3
     - 22.6
   * - lv_vds_peak_v
     - 1.133
     - 1.115
     - 1.260
     - 1.144
   * - hv_vds_peak_v
     - 1.87
     - 1.62
     - 1.75
     - 2.12
   * - settle_ns
     - 5.6
     - 5.6
     - 5.9
     - 5.6
   * - iq_sensitivity (%/%)
     - 0.184
     - 0.179
     - 0.234
     - 0.187
   * - startup_ns
     - 897
     - 1286
     - 1389
     - 584
   * - iref_ua
     - 55.5
     - 53.2
     - 41.2
     - 57.6
   * - pq_mw
     - 19.2
     - 16.4
     - 12.8
     - 22.1

The 20 mismatch samples at tt give a lowest gain of 19.16 dB (``sparams --samples 20``). On the
extracted core the compression bench reads P1dB 8.56 dBm, PAE 21.2 % and an lv peak of 1.111 V at
ss_hot, and P1dB 10.53 dBm, PAE 29.5 % and an lv peak of 1.238 V at ss_cold. Extracted gain is
21.7 dB at tt and 19.6 dB at ss_hot, with mu_min at least 1.154 (ff_cold).

Two figures that no row binds moved the wrong way, because the narrower common-gate device changes
the output tuning. The ground-return sweep reads mu_min_gnd100p 0.935 at tt on the schematic
against 0.990 before (0.676 extracted), and S22 at tt is -3.5 dB on the schematic against -4.7 dB.
The lv peak over all overdrive steps at ss_cold (lv_vds_peak_all_v) is 1.332 V on the schematic
and 1.301 V extracted.

The smaller power-stage current in the heat also lifts P1dB at the hot crossings a little, but not
to 8 dBm. On the extracted core the compression bench reads 6.76 dBm at ff, 1.8 V, 85 C (6.47
before) and 7.76 dBm at tt, 1.8 V, 85 C (7.48 before), so those crossings stay listed.

Model bench stopped by the stretch two-tone at ss_cold
------------------------------------------------------

On the schematic at ss_cold the model bench exits with ``twotone_p1db: total output 10.17 dBm after
9 runs, 10.68 dBm wanted`` before the change and ``10.6 dBm after 9 runs, 10.67 dBm wanted`` after
it, so no figure is printed, imd3_dbc at 3 dB back-off included. The fit stops at the first coarse
level 4.5 dB above the coarse P1dB and holds the model flat beyond it. At ss_cold P1dB lies about
0.3 dB below the model's output at that top (10.92 dBm at -2.2 dBm of input on the kept schematic),
and two tones whose total output equals P1dB need a peak envelope 3 dB higher, which a flat model
cannot give. The model bench now reads such a case as a stretch level out of reach. When the
secant steps do not converge, one more run with tones 20 dB above the largest tried gives the most
total output the held model can deliver, and if that lies below the target the bench prints the
reason, leaves imd3_p1db_dbc unprinted (so the stretch row reads not measured) and still prints
every other figure. A level within reach that the steps still miss stops the bench as before.

Ground-return tolerance after the IMD3 change
---------------------------------------------

The narrower power-stage common-gate device (1200u) raised the extracted gain by about 1.4 dB (21.7
dB at tt, 23.6 dB at ff_cold) and cut the inductance between vss and the ports' ground that mu
tolerates from 40 to 20 pH. With 40 pH mu now reads 0.995 at tt and 0.90 at ff_cold, and mu_min
without any return falls from 1.249 to 1.154 at ff_cold, where it now lies in the band. The figures
are from ``signoff sim signoff/bitkeel.toml sparams --corner CORNER --at lreturn=20p`` (and 40p, 60p)
on the extracted core. No row binds the return, so the change was kept for IMD3, and the tolerance
stands in signoff/pending. A lower driver gain (a smaller interstage resistor) would buy the
margin back, and was not tried.

The reference resistor against the specification
-------------------------------------------------

The specification asks for a beta-multiplier reference with an rppd resistor. The reference keeps
an rppd resistor (1.2 kohm), and the other half of its 2.45 kohm is rsil, whose temperature
coefficient holds the current up in the cold. A reference of rppd alone gives 35.9 uA at ss_cold and
misses IMD3 there (-22.9 dBc). The split, with the narrower power-stage common-gate device, was
reviewed as a change to the plan only after it had been drawn and extracted, not before the design
work as a change to the plan should be. The findings are in doc/design_review.rst.

IMD3 at the crossings
---------------------

The model bench was run once on the extracted core at every crossing of doc/crossings.rst
(``signoff sim CONFIG model --corner CORNER [--at ...]``). IMD3 reads -24.75 dBc at ff, 2.2 V,
-40 C with wcs passives, where the reference current is lowest (39.4 uA), and -25.05 dBc at ss,
2.2 V, -40 C. Every other crossing reads -27.1 to -30.3 dBc, and p1db_error_db stays within 0.11 dB.
The cold crossings with high-resistance passives run the power stage at its lowest current, so its
gain expands most before it compresses. The miss is listed as crossing_imd3 in signoff/pending and
is not mended.

Two-tone records one period short, and deck parameters overridden
-----------------------------------------------------------------

The first model two-tone deck ran to 1.2 us, and ``python -m bitkeel.measure imd3`` refused its
record ("record spans 799.6 ns, so after 400 ns of settling it holds no whole envelope period").
The steadiness check compares the last two 400 ns periods, so after 400 ns of settling the record
must hold a little more than two periods. The model deck now runs to 1.3 us. The transistors' deck
(bench/twotone.sp) runs to 1.201 us, because demodulating over one carrier period shortens its
envelope by 0.51 ns.

The model decks first carried default values of their parameters (the tone amplitude and the
sweep's end points). The bench puts its own ``.param`` lines after the title, and the deck's later
defaults overrode them, so every two-tone run used the same tone and the level search could not
move. The decks now hold no defaults, and the bench supplies every parameter.

Gain lost on the drawn fingers
------------------------------

Written as one finger with m equal to the finger count, the four RF devices lost 5.3 dB of gain on
the schematic at tt (19.87 to 14.53 dB), 2.0 dB in the power stage's common-source device, 1.6 dB in
its common-gate device, 0.5 and 1.9 dB in the driver's. With ng=1 and the areas left at zero, the
kit's card gives every finger both of its diffusions whole (z1 of 0.34 um a side), where the drawn
fingers share theirs with their neighbours. The RF devices therefore carry the drawn finger's areas
and perimeters (as=ad=0.97p and ps=pd=5.5u for a 5 um lv finger, 1.93p and 10.6u for a 10 um hv
finger, read from Magic's extraction), which gave back 3.0 dB (17.52 dB). The rest is the outer
fringe that the card now applies to every finger. It moved the gain peak to 1.82 GHz, and the
driver coil Ld went from 12 to 10 nH to put it back at 1.95 GHz (18.77 dB).

mu near 10 GHz on the drawn fingers
-----------------------------------

mu_min then read 1.07 to 1.09 at 10 GHz on the schematic at every corner. S12 is about -89 dB
there, so mu is close to 1 / abs(S22), and abs(S22) was 0.93, because the output network is almost
lossless near 10 GHz. A 41 ohm rppd in series with the 0.25 pF shunt capacitor loads the output
there and costs 0.15 dB of gain at 1.95 GHz. mu_min rose to 1.207 to 1.249, now set at 0.1 GHz by
the bleed resistor.

IMD3 on the drawn fingers
-------------------------

The drawn fingers raised P1dB on the schematic to 13.47 dBm at tt and 12.13 dBm at ss_hot (9.64 and
8.57 dBm before) and PAE to 32 to 39 %, but model IMD3 missed -25 dBc at tt (-23.91 dBc) and
ff_cold (-23.92 dBc). The power stage's gain rose by 1.7 dB (18.9 to 20.5 dB) before it
compressed. The trials below ran the model bench on the schematic (``signoff sim
signoff/bitkeel.toml model --corner CORNER --schematic``), figures in dBc at tt and ff_cold.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_cold
   * - none
     - -23.91
     - -23.92
   * - power stage at 6.5 mA (xp8 with 144 fingers)
     - -26.02
     - -26.02
   * - power stage at 4.5 mA (xp8 with 100 fingers)
     - -24.03
     - -23.19
   * - middle-node capacitor 0.07 pF instead of 0.5 pF
     - -24.86
     - -25.12
   * - middle-node capacitor 1 pF
     - -23.60
     - -23.15
   * - 6.5 mA and 0.07 pF
     - -26.43
     - -26.30
   * - 7.6 mA and 0.07 pF
     - -26.45
     - -26.35
   * - 6.5 mA, 0.07 pF, driver at 4 mA
     - -25.95
     - -26.02
   * - 6.5 mA, 0.07 pF, 1.2 kohm interstage resistor
     - -26.43
     - -26.46
   * - 6.5 mA, 0.07 pF, power arm 7 pF
     - -25.62
     - -25.38
   * - 6.5 mA, 0.07 pF, power arm 14 pF
     - -26.95
     - -25.99

The power stage now idles at 6.5 mA and has no middle-node capacitor (-26.47, -27.02, -27.83 and
-26.32 dBc at tt, ss_hot, ss_cold and ff_cold on the schematic). The lv drain crest stays at 1.04 V
or below at P1dB without it. Quiescent power rises from 19.2 to 21.5 mW at tt.

Stretch two-tone search at the held output's ceiling
----------------------------------------------------

With the power stage at 6.5 mA on the schematic at tt, the model bench stopped with "total output
13.06 dBm after 9 runs, 13.1 dBm wanted". The two tones' total output flattens toward about 13.1
dBm, and the secant steps crept toward it without a run above the target. The search now takes
false position inside the tightest bracket, held a tenth of the bracket inside its ends, and after
six runs with none above the target tries tones 20 dB above the largest. That run either lies within
0.01 dB of the target, brackets it, or shows it out of reach. The same record now gives 13.093 dBm
after seven runs.

RF wiring of the first redrawn core
-----------------------------------

The first redraw of the RF half (separate grounds, each arm under its common-gate device, thick
metal on every stage path) read on its rc extraction (``python3 -m bitkeel.measure wiring
build/extracted/core_rc.spice``) 0.383 ohm from the power stage's sources to vss_pa, 0.318 ohm
across its middle node, 0.452 ohm from its drain to pa_out, 2.51 ohm of power-arm wiring and
3.08 ohm of driver-arm wiring, against 0.3, 0.3, 0.3, 1.2 in total and 0.5 ohm. Most of each arm's
figure sat in a few links of 1 to 13 ohm into one node at the middle of each strap. Magic's
resistance extraction joins each connected via area into a single node at its centre, so a long
via strip fed its whole current through one point. Every via array is now drawn as pieces of at
most 5 um a side, 1.1 um apart, and the damper's ground end also runs on Metal3 to Metal5 under
the gate band into the common-source sources. That brought the power stage's paths to 0.220,
0.279 and 0.225 ohm and the power arm's wiring to 0.673 ohm.

Gain of the rc netlist against the wired merged netlist
-------------------------------------------------------

On the second redraw, sparams at ss_hot read 17.04 dB of gain on the merged netlist with each
stage path's resistance in series and 14.13 dB on the whole rc netlist. Setting every resistor of
one net family of the rc netlist to a micro-ohm gave back 1.24 dB for pa_in, 0.98 dB for vss,
0.21 dB for vss_drv, 0.16 dB for vss_pa, 0.13 dB for drv_in and under 0.05 dB for every other RF
net. The gate feeds from pa_in and drv_in to their common-source gates read 14.2 and 39.3 ohm, so
they are now measured (pa_gate_ohm, drv_gate_ohm) and put in series in the merged netlist too. vss
carries every substrate tap, the RF devices' guard rings among them, so its resistance moves their
bulk with the signal.

Gain against mu on coupled bond wires
-------------------------------------

On the extracted core the drawn fingers and the thick-metal paths raised the gain to 22.5 dB at
tt, and mu with 0.2 nH of coupled bond wire on each ground pin and 50 pH in common fell to 0.969 at
2.09 GHz (0.893 with 0.3 nH). The separate grounds break the loop of R23, but the common coil and
the mutual inductance still couple the two stages' returns. The interstage resistor sets the
driver's gain.

.. list-table::
   :header-rows: 1

   * - interstage resistor
     - gain at tt (dB)
     - mu, 0.2 nH a pin
     - mu, 0.3 nH a pin
   * - 1.8 kohm
     - 22.54
     - 0.969
     - 0.893
   * - 1.2 kohm
     - 21.75
     - 1.008
     - 0.928
   * - 0.8 kohm
     - 20.71
     - 1.050
     - 0.975
   * - 0.56 kohm
     - 19.38
     - 1.101
     - 1.034

The figures are from ``signoff sim signoff/bitkeel.toml sparams --corner tt`` on the extracted
core of the first redraw. The interstage resistor is now 560 ohm.

Planted replica fault and the fitted range
------------------------------------------

With the eight-finger power replica of tests/faults/power_replica_eight_fingers.patch, the power
stage idles at about half its current, and on the re-centred design its gain rose 4 dB (13.6 to
17.7 dB) and fell back only to 0.57 dB under the -20 dBm level's by 0 dBm. The coarse levels
therefore held no 1 dB compression point, the fit refused to choose a top ("the coarse levels do
not reach 1 dB of compression"), and the model bench ended in an error, which does not count as a
caught fault. The fit now runs to the highest coarse level when the gain has fallen 1 dB from its
peak within the coarse levels, because the coarse range then holds the stage's compression. A
gain that never falls still has no top and fails. With the fault the model then reads IMD3
-24.92 dBc at tt and -24.54 dBc at ff_cold (``signoff sim signoff/bitkeel.toml model --corner
CORNER`` on a copy with the patch applied and ``make pex osdi`` run there), so the fault is caught,
by a narrow margin.

Feedback arms and gate feeds on the third redraw
------------------------------------------------

The power arm's damper is drawn in two rows of 13 rppd segments (312u, 0.64 ohm nominal), so that
with its 0.56 ohm of drawn wiring the arm reads 1.20 ohm. The common-source gate straps are widened
over the ring, lifted to Metal3 along their length and fed straight from the input tracks, which
took the gate feeds from 14.2 to 0.35 ohm (pa_in) and from 39.3 to 0.86 ohm (drv_in). The RF
devices' rings are tied to vss along their sides and a Metal5 band runs from the vss port under
the power stage, which took the bulk path from 26.0 to 6.7 ohm (power stage) and from 19.3 to
6.1 ohm (driver). The gain of the whole rc netlist at ss_hot rose from 14.13 to 15.18 dB.

Driver arm wiring, three attempts
---------------------------------

The driver arm's wiring must stay at or under 0.5 ohm. It read 3.08 ohm on the first redraw, 1.55
ohm with the via arrays in pieces, 1.49 ohm with the damper moved under its sources' drop, and
1.23 ohm with the damper in eight 12 um segments. About 1.8 ohm sits at the two ends of each
segment in the extraction, which look like the resistor's end contacts and which the kit's rppd
card already counts in its head resistance (rzspec / w), so part of the figure is counted twice.
With the segments' own ends alone the wiring cannot reach 0.5 ohm below a damper about 200u wide.
The damper is now drawn as 2.1 ohm (96u), so that the arm's total stays near the 3.5 ohm that sets
its damping (3.32 ohm), and the wiring row stays in signoff/pending with its figure.

Arm loop inductance, three attempts
-----------------------------------

Each arm's loop inductance is bounded from the drawn geometry as the sum of its strips' partial
inductances (thin-strip formula for uniform current, checked against Grover's formula to 0.02 %
on a 100 um by 1 um strip), with the return picked up along the plane counted at a third of a full
run. On the first redraw the arm itself was 1.7 pH (power) and 2.8 pH (driver), but its loop closed
along the plane to common-source sources about 100 um away, about 40 and 24 pH. Tying the damper's
ground end to the sources under the gate band and a 29 um plane brought the power arm to about
32 pH and left the driver's at about 33 pH, against budgets of 6 and 20 pH. The sideways run on
TopMetal2 to the sources dominates. Meeting 6 pH needs the common-source device rearranged (for
example its halves on both sides of the common-gate device), which was not tried.
bench/sparams_arm.sp simulates the wired core with 32 pH and 33 pH in series with the arms
(``make pex`` takes ARM_INDUCTANCE_PA and ARM_INDUCTANCE_DRV): mu reads at least 1.15, and at
least 1.02 with 0.2 nH of coupled bond wire a pin and 50 pH in common.

Current density of the RF paths
-------------------------------

The SG13G2 Process Specification (section 2.15, Maximum Current Densities, for 11 years at 105 C)
gives 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1 and 16 mA/um for
TopMetal2, and per cut 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 and 10 mA a
TopVia2. The power branch carries about 14 mA of DC and 17 mA of fundamental at P1dB, at most
22 mA RMS, which needs 11 um of Metal2 to Metal5 or 1.5 um of either top metal. The narrowest
power-branch tracks are the 3.8 um TopMetal2 drain strap (61 mA), the 2 um TopMetal2 middle-node
bridge (32 mA) and the 28 and 29.5 um port strips. The via arrays hold at least 297 Via1, 442
Via2 to Via4, 171 TopVia1 and 34 TopVia2 cuts on each of the source, middle and drain paths. Every
driver track is at least 1.5 um of Metal2 to Metal5 or thick metal, enough for its 3.3 mA.

Crossings on the drawn fingers
------------------------------

The crossings were run again on the extracted core with the drawn fingers and the separate grounds
(doc/crossings.rst, with the model bench at every crossing as well). P1dB now reads 9.94 dBm or
more at every crossing (9.94 dBm at slow, 1.8 V, 85 C with low-resistance passives, 10.11 dBm at
fast, 1.8 V, 85 C), against 6.76 to 7.76 dBm at the hot crossings before, and the lv drain-source
voltage stays at 1.05 V or below on every step. The drawn fingers and the 6.5 mA power stage gave
that margin. Supply sensitivity at slow, 1.8 V with low-resistance passives rose from 0.23 and 0.27
to 0.363 and 0.320 %/% and misses 0.3, because the cg_bias loop is open there (cg_loop_headroom),
and the larger power-stage current makes its source level follow the rail more. Model IMD3 misses
-25 dBc at fast, 2.2 V, -40 C with high-resistance passives (-23.65 dBc) and at slow, 2.2 V, -40 C
(-24.54 dBc), the two crossings where the power stage's gain expands most. These stay listed in
signoff/pending, and no attempt at them was made here.

Power-stage current over temperature and process
------------------------------------------------

The power stage drew a fixed multiple of the beta multiplier's current, which follows
1/(mu R^2). On the schematic it ran at 6.52 mA at tt, 4.84 mA at ss_cold, and the reference current
rose to 63 uA at tt, 85 C and to 80.7 uA at ss, 1.8 V, 85 C with low-resistance passives, against
55.5 uA at tt. A resistor-ratio turn-around now sits between the reference and xp8 (netlist
bias_reference, xp11 to xc7). xp11 copies the reference current into the diode xn8, degenerated by
rhigh (xra), and xn9, degenerated by rppd (xrb), sinks it from the pmos diode xp12, which drives
xp8 through the filter xr5 and xc7. With about 0.45 V across each resistor and both nmos in weak
inversion, the output follows the reference current times rhigh over rppd. That ratio falls about
13 % from 27 to 85 C and 17 % at the low-resistance corners, where the beta multiplier rises. The
driver and cg_bias stay on the beta multiplier, whose gm tracks 1/R and holds their gain. The
branch is fed forward from the reference and is no self-biased loop of its own.

A second amplifier was first tried with the two degenerated devices at half the drop and lv
devices under an hv cascode gated by ncascode (the cascode leaves xn9 too little drain room for a
larger drop). Its power-stage current spread from -9 % to +14 % of tt over the same cases, against
-7 % to +9 % with the hv pair at 0.45 V.

Power-stage current on the schematic, each with ``signoff sim ... idle --schematic --samples 0``
before the interstage and cg source changes below (which do not move it by more than 2 %):

.. list-table::
   :header-rows: 1

   * - Case
     - Before (mA)
     - Now (mA)
   * - tt
     - 6.52
     - 6.48
   * - ss_hot
     - 6.19
     - 6.04
   * - ss_cold
     - 4.84
     - 6.30
   * - ff_cold
     - 6.82
     - 6.66
   * - fast, 1.8 V, 85 C
     - 7.49 (before the drawn fingers)
     - 6.65
   * - slow, 1.8 V, 85 C, low-resistance passives
     - 7.84 (before the drawn fingers)
     - 6.94
   * - slow, 2.2 V, 85 C, low-resistance passives
     - not run
     - 7.04

The row power_stage_current in signoff/bitkeel.toml holds the current at the end of the idle run
within 10 % of 6.5 mA at every corner. The kit's statistical resistor model varies rhigh, rppd and
rsil apart from each other, where its corner files move them together, so over a global process
spread the ratio adds spread of its own (see the design review, P1). No run with that model was
made here.

Supply rejection of the turn-around
-----------------------------------

The first turn-around raised the supply sensitivity at tt from 0.198 to 0.453 %/% at 10 MHz, and
to 0.57 %/% at ss_cold (schematic). Probed with an .ac run, the feed node pa_feed moved 37 mV per
volt of rail and pa_pgate 10 mV. Three causes were found and mended in turn:

1. xp11 had no cascode, so its drain capacitance and output conductance carried the rail's ripple
   into the diode. It now has xp11c on pcascode (0.45 %/% to 0.34 %/% at tt).
2. The pmos diode xp12 takes the displacement current of every capacitance from pa_pgate to vss as
   signal. xn9 went from twelve fingers to four and back, and the remedy that held was a filter
   between xp12 and xp8's gate (xr5, with xc7 and xp8's own gate capacitance to vdd).
3. At ss_cold the flat current runs xp8 and xp9 30 % above the old current, and xp9 left
   saturation, so its output followed the rail (0.38 %/% at 2 MHz). xp9 now has 16 fingers, and
   xr2 is rppd instead of rhigh, so that the pcascode drop no longer grows by 45 % at ss_cold
   (rhigh at -2300 ppm/K and wcs). A 24-finger xp9 read worse (0.311 %/%).

The schematic then read 0.206, 0.208, 0.265 and 0.220 %/% at tt, ss_hot, ss_cold and ff_cold,
against 0.198, 0.193, 0.264 and 0.206 before. The extracted core read 0.286, 0.319, 0.415 and
0.361 %/% (a whole sign-off run), peaking at 2 to 3 MHz. Moving the extracted coupling capacitances
of single nets from vss to vdd in scratch copies showed the cause: pa_pfilter, the filtered gate of
xp8, had 39 fF of wiring to vss against 2.4 pF of filter to vdd, and moving that alone gave 0.200
and 0.320 %/% at tt and ss_cold. The filter capacitor on pa_pfilter went to 10 pF (xc7a, xc7b),
and 5 pF from pa_feed to vss (xc8) holds the feed node, whose impedance is about 9 kohm. A 10 pF
xc8 read 0.227 %/% at ss_cold but slowed start-up to 2274 ns there, and an 11 kohm xr5 gave
2145 ns, so xr5 is 5.4 kohm. On the extracted core the supply bench now reads 0.194, 0.223, 0.255
and 0.247 %/% at tt, ss_hot, ss_cold and ff_cold, and start-up 1070, 1484, 1738 and 736 ns
(scratch runs of supply and idle at the four corners).

An lv cascode that saw the rail at start-up
-------------------------------------------

An lv cascode (xn10, gate pa_feed) on top of xn9 cut the Miller coupling from pa_pgate into
pa_feed and read 0.272 %/% at ss_cold, but on the extracted core its drain-source and gate-drain
voltages reached 1.54 V at the end of the rail ramp, before the reference starts, when pa_pgate
follows the rail and pa_feed sits at vss. The idle bench's bias lv stress figure showed it. xn10
was removed, and xn9 is an hv device whose drain takes pa_pgate directly.

Stability on bond wires at ss_cold
----------------------------------

With the power stage no longer starved at ss_cold (6.3 mA against 4.84 mA), the extracted
amplifier's gain there rose from 18.9 to 20.6 dB and mu with 0.2 nH of coupled bond wire a pin fell
to 0.986 (row stability_bond). The interstage resistor went from 560 to 470 ohm, which gives
18.6 dB at tt, 17.3 dB at ss_hot, 19.9 dB at ss_cold and 19.4 dB at ff_cold with mu on bond wires
of 1.071, 1.095, 1.018 and 1.055 on the extracted core (scratch sparams runs before the cg source
change below).

Start-up counted on every bias node
-----------------------------------

The idle bench now counts start-up until the power-stage current is within 5 % and every one of 23
bias nodes (the reference's gates and cascodes, the turn-around, cg_loop, cg_bias, both
common-gate gates, the replica inputs, gates and follower supplies, and both common-source gates)
is within 2 % of its final value, and it fails when a node still moves by more than 2 % over the
last 100 ns. Counted that way, the first turn-around read 1875 ns at ss_cold and 2132 ns at slow,
1.8 V, -40 C with low-resistance passives (schematic), the last nodes being the follower supplies,
which follow cg_bias. cg_bias charges the 10 pF filter and both arms through xr4 from cg_loop, and
cg_loop is pulled up by xr3. xr3 went from 15.6 to 5.2 kohm, so that it carries 12.5 uA instead of
4.3 uA at ss_cold, and xr4 from 10 to 5 kohm, which moves the filter's corner from 1.6 to 3.2 MHz.
Start-up then reads 1405 ns at ss_cold and 955 ns at tt, and supply sensitivity at ss_cold moves
from 0.260 to 0.272 %/% (schematic).

cg_bias loop headroom, three attempts
-------------------------------------

At slow, 1.8 V with low-resistance passives the cg_bias loop had no headroom (cg_loop at the rail,
follower off), so cg_bias followed the rail. Three attempts, each with bias_headroom on the
schematic:

1. xp10 fed from the turn-around's flat current instead of pfilter. At ss_cold the flat current is
   higher than the beta multiplier's, and the headroom there fell from 71 mV to 16 mV, while the
   low-resistance crossings stayed open. Not kept.
2. xm3 doubled to four fingers, which lowers its gate-source voltage. Headroom 41 mV and 63 mV at
   the two crossings, 113 mV at ss_cold, with the common-gate source at 0.63 V at tt.
3. xm4 widened from 1.25 to 2 um, which lowers the common-gate source from about 0.69 to 0.62 V at
   tt and cg_bias with it. Headroom 64 mV at slow, 1.8 V, -40 C and 86 mV at 85 C with
   low-resistance passives, 134 mV at ss_cold, and compression on the schematic keeps 11.29 dBm at
   ss_hot and 13.75 dBm at ff_cold. Kept.

With the loop closed, supply sensitivity at those two crossings still reads 0.53 and 0.38 %/% on
the schematic, now at 9 to 10 MHz, where xp9 sits 0.10 to 0.11 V short of saturation. That case
stays listed as crossing_supply.

Two-tone of the transistors at every corner
-------------------------------------------

``make model CORNER=...`` and then ``make twotone-transistor CORNER=...`` were run at each locked
corner on the extracted core, each two-tone at the per-tone level that the model bench set for a
total output 3 dB below its P1dB. The model reads IMD3 0.33 to 0.43 dB better than the
transistors, and the transistors meet -25 dBc at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Per-tone level (dBm)
     - Model (dBc)
     - Transistors (dBc)
   * - tt
     - -12.40
     - -26.56
     - -26.14
   * - ss_hot
     - -12.21
     - -26.51
     - -26.11
   * - ss_cold
     - -13.80
     - -27.76
     - -27.42
   * - ff_cold
     - -12.21
     - -26.75
     - -26.42

Crossings with the flat power-stage current
-------------------------------------------

``make crossings`` on the extracted core (doc/crossings.rst) reads the power-stage current within
9 % of its 6.41 mA at tt at every hot crossing (6.31 to 6.98 mA, the highest at slow, 2.2 V, 85 C
with low-resistance passives) and P1dB of at least 10.29 dBm at every crossing. The cg_bias loop
stays closed at slow, 1.8 V with low-resistance passives (see the three attempts above), but supply
sensitivity there still reads 0.312 %/% at 85 C and 0.394 %/% at -40 C, and it stays listed. The RF
lv devices stay within 1.3 V at P1dB everywhere, and within 1.27 V gate-source and 1.18 V
gate-drain over the steps to 3 dB past P1dB at the locked corners. At slow and typical, -40 C,
2.2 V those steps reach 1.405 V and 1.326 V gate-source (1.304 V gate-drain at slow), which stays
listed as lv_gate_overdrive. The model bench was not rerun at the crossings for this circuit.

Bodies of the RF fingers behind the tap ring
--------------------------------------------

On Magic's rc extraction each RF finger's body joined the next through about 16 ohm of substrate,
and only the guard ring at the device's two ends reached vss, so the body of a middle finger of
the power stage's common-gate device lay 441 ohm from the vss port and swung with its drain. The
RF devices and their replicas are now drawn as generator cells of four fingers (two for the
driver's common-source device) whose rings overlap, so that a tap column stands between every
group. Each column goes up through Via1 to a vss bar in the gap between the source and drain
straps, which meets the ring's tie at the device's end, and the gate straps join across the
columns, which stop short of them (rlcov 80). On the rc extraction the worst finger now lies
18.9, 23.8, 13.2 and 22.9 ohm from the vss port (power stage common-source and common-gate,
driver common-source and common-gate), and at 1.95 GHz no body moves more than 1.7 % of its
drain at any corner (CI run at 8a2f3e1). The schematic's areas and perimeters follow the grouped fingers, whose outer source
diffusions are no longer shared.

Three layout faults came up on the way. The bar was first drawn on Metal2 to Metal4 in the
common-source devices too, where Metal3 and Metal4 sat 0.22 um from the sources' wide plates
(M3.f and M4.f ask 0.6 um). It now doubles on Metal3 and Metal4 only in the common-gate devices'
wider gap. The common-source straps were narrowed (via coverage 34 % instead of 40 %) to make room
for the bar, which left the middle node's TopMetal2 bridge under its 2 um minimum width (TM2.a),
so the bridge now reaches down to at least 2 um.

Reference loop drawn far from its devices
-----------------------------------------

The beta multiplier's resistor sat at the left end of the top row, about 850 um from its devices,
and reached them through a 0.5 um Metal3 track and single-cut via stacks, about 190 ohm on rsrc
and 120 ohm on rsplit, with stubs of about 19 ohm on each part of xn2. The merged netlist carried
none of it, so the rc netlist's reference and stage currents ran about 12 % low. The heads
themselves hold only their contacts (three poly contacts and two Via1 cuts on xr, 9.5 ohm a head),
which the card leaves to the extraction at postsim=1, so nothing was counted twice. xr and xrsil
now sit beside the pair, xn2's sources and xn1's source are strapped alike on local Metal2 and
Metal3 buses, and the loop's ground point is at xn1's own source. The remaining 80.6 ohm, mostly
the minimum contacts and Via1 cuts of the two heads, is read from the rc extraction and put in
series in the merged netlist, with postsim=1 on both resistors. The power-stage current fell from
6.41 to 6.20 mA at tt with it, inside its 5.85 to 7.15 mA.

Replica sources and the vdd rail
--------------------------------

With the loop mended the rc netlist still ran the power stage 3.4 % high and the bias 2.5 % low.
Each common-source replica's source reached vss through one 0.5 um stub, about 11 ohm, so the
replica sat 3 to 4 mV above the RF device's source and the stage took more current than the merged
netlist predicted. That resistance is now carried in the merged netlist (rwiring_pa_replica_source
and rwiring_drv_replica_source). The vdd rail along the pmos mirror was a 3 um Metal3 track fed from
its left end, and it sagged 8 mV along the mirror. Common centroid cancels the slope but not the
curvature, so the middle devices sat 1.5 mV short of the ends, about 2 % of current in weak
inversion. A Metal5 band over the upper channel now carries vdd along the mirror, tied to every top-
row vdd stub that crosses it, and the vdd port sits on its left end, so the riser carries only the
bottom row's few microamperes. The mirror's sources now sit within 1.3 mV of the port and within 0.3
mV of each other. Moving the port first broke the vss band's reach of the top vss track, because the
track levels shifted, so vss now takes the lowest level of each row. The band first shorted to the
top-row capacitors' plate islands and was lowered to 6 um below the row.

At tt the bias point then reads 6.566, 3.284 and 1.047 mA (power stage, driver, bias) on the rc
netlist against 6.456, 3.245 and 1.051 mA merged, and gain 18.01 dB against 17.85 dB.

Common-gate ratio lower on the extraction
-----------------------------------------

From the schematic to the merged netlist k fell from 0.142 to 0.104 (driver) and from 0.082 to
0.063 (power stage), and gain rose. Bias and the gates' capacitance to ground were ruled out
before. The extraction writes every device with pre_layout=0, and the kit's cards then take 10 nm
off the overlap length and drop the outer fringe, expecting the extraction to add that
capacitance back. An AC run of the power stage's common-gate device (120 fingers, 1.3 V gate,
0.45 V source, 2 V drain, tt) reads Cgd of 421 fF at pre_layout=1 and 230 fF at pre_layout=0,
while Magic's rules add 68 fF between cg_pa and pa_out, so the extracted gate sees about 30 % less
Cgd. The schematic with its four RF devices at pre_layout=0 reads k of 0.098 and 0.060 and
18.26 dB, within 0.01 and 0.5 dB of the merged netlist, so the drawn wiring accounts for little of
the difference. Neither the schematic nor the layout is wrong, and the item is listed in
signoff/pending with a reason that starts with 'tool:'. tests/test_pre_layout.py holds the
schematic in the extraction's form against the merged netlist.

Compression steps on the rc netlist
-----------------------------------

Two deck faults came up while the short compression bench was written. signoff refused
bench/compression_steps.sp, saying that it never uses {steps}, because it reads a parameter
expression after an equals sign only up to the first space, and the level centre was written as
``{pc - 1 + (steps - 1)/2}``. The expression is now written without spaces. The stop time was first
computed with ``let`` inside the control block, where a ``.param`` is not a vector, so ngspice
refused the transient (TSTOP is invalid). The deck now passes it through ``.csparam``.

At the converged 5 ps step every 24 ns level costs the whole rc netlist about 23 minutes on one
thread, so a reference level and five steps would have taken about 2.3 hours at each corner.
Since the rc netlist's gain now follows the merged netlist's, three steps of 1 dB centred on the
merged netlist's input P1dB bracket it, and ``make compression-rc STEPS=3`` was run. At tt it took
7290 s on the rc netlist. The ss_hot run, started beside it, had not finished when the record was
written.

Wide-line spacing on Metal2 and TopMetal2
-----------------------------------------

The core of 8a2f3e1 broke two of the kit's wide-line spacing rules, and ``signoff run
signoff/core.toml`` passed its drc. The kit's KLayout deck, as installed, reports neither rule: its
metaln and topmetal2 tables pass a 0.22 um gap between two 0.5 um Metal2 lines over 5 um and a
2.3 um gap between two 6 um TopMetal2 lines over 60 um.

Each tap bar sat 0.22 um from its source and drain straps, past Metal2's 0.21 um minimum but short
of the 0.24 um that M2.e asks beside a line wider than 0.39 um over more than 1 um (30 places). The
bar now keeps 0.24 um. Its first redraw ended 0.01 um inside a gap between the via pieces of a
common-gate device's ring tie, where Magic writes the plate 0.06 um narrower on either side than
over the pieces, and drc reported four M2.b notches there. The tie's Metal2 is now drawn at the
pieces' width along its whole length.

The power stage's ground plane stopped 2.3 um below the middle node's TopMetal2, which is wider
than 5 um and runs over the 80 common-source fingers for about 59 um, where TM2.bR asks 5 um. The
plane now keeps 5 um wherever that run exceeds 50 um. The driver's run is 26 um, so its plane keeps
2.3 um. ``make spacing`` (layout/wide_spacing.py) judges both rules on the drawn core, and two
planted slips in signoff/core.toml must make it fail. On the redrawn core at tt the gain reads
17.88 dB and mu 1.160 against 17.85 dB and 1.159, and the wiring resistances move by less than
0.01 ohm.
