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
