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

Drawn core
----------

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
