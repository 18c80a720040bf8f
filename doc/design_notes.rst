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
outside CI with ``signoff sim bench/bias_headroom.toml bias_headroom --corner CORNER``.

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
