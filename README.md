# bitkeel

bitkeel is a 1.95 GHz two-stage cascode power-amplifier driver with its own bias, built as IP on
IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and delivers about
12.4 dBm of output-referred 1 dB compression at 17.8 dB of gain into 50 ohm at typical.
Each stage stacks an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate device.
The common-gate gates are not bypassed. Each is fed from cg_bias through a resistor-capacitor
network that holds the gate at about 0.1 of the drain swing, so the signal coupled through Cgd and
Cgs returns as negative feedback and part of the drain swing moves off the common-gate device.

```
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
```

The core (netlist/core.spice) is the drawn cell. It holds the beta-multiplier reference (its
resistor an rppd half in series with an rsil half), the cg_bias generator, the cascoded replicas
that set both stage currents, both feedback networks and both cascode pairs. cg_bias comes from a
replica of the common-gate source level closed through a pmos follower, so its current source
never sits at the rail. Each replica is made of fingers of its RF device (four for the power stage,
two for the driver) under an hv cascode gated by cg_bias, so it runs at the RF device's
drain-source voltage. The driver's replica and the cg_bias generator take copies of the beta
multiplier's current, whose gm tracks 1/R and holds the gain. The power stage's replica takes the
reference current scaled by rhigh over rppd in a source-degenerated turn-around, whose ratio falls
with temperature and at the low-resistance corners where the beta multiplier rises, so the power
stage's quiescent current stays within 10 % of its typical value over the corners and crossings
and its class-AB expansion with it. The power stage idles at 6.5 mA and the driver at 3.3 mA. The
coils (lumped, Q of 10 at 1.95 GHz), the cap_cmim matching network, the input termination, the
470 ohm interstage resistor, the output shunt arm (0.25 pF in series with 41 ohm) and the output bleed resistor are in
netlist/bitkeel.spice, outside the core.

Every device is written as the layout draws it, one finger's width with ng=1 and m equal to its
finger count, because the kit's cards apply gate resistance, bulk resistance and outer fringe once
per instance. The four RF devices and their replicas are drawn in groups of four fingers (two for
the driver's common-source device) with a substrate tap column between groups, so every finger's
body sits within 24 ohm of the vss port, and the RF devices carry the average drawn finger's areas. Three ground pins keep the stages' returns apart: vss_drv takes the
driver, its feedback arm, the input network and the interstage, vss_pa takes the power stage, its
arm and the output network, and vss takes the bias and every substrate tap. Each feedback arm
returns on the chip to its own stage's sources.

## Results

Every extracted figure below is from one whole `.ci/run` in a fresh clone of commit 8a2f3e1 with an
empty HOME and no PYTHON_EXE (`signoff run` on signoff/bitkeel.toml, signoff/core.toml and
signoff/wiring.toml). The drawn core of 1c7dee5 differs from that of 8a2f3e1 only where it keeps the
kit's wide-line spacing (M2.e and TM2.bR, under Core layout in doc/datasheet.rst). On its extraction
at tt, `signoff sim signoff/bitkeel.toml sparams --corner tt --samples 0` reads 17.88 dB of gain and
mu of 1.160, and `signoff sim signoff/wiring.toml wiring --corner tt` gives the rows pa_source to
drv_cg_body under Drawn wiring within 0.01 ohm. The rows of signoff/bitkeel.toml run on the drawn
core (layout/core.tcl), extracted by `make pex` with capacitance only, merged into one instance per
device (one finger's width, m fingers), with each stage path's resistance, the reference loop's
links and the replicas' sources from the rc extraction in series. The schematic figures are from
`signoff sim signoff/bitkeel.toml sparams idle supply --corner tt,ss_hot,ss_cold,ff_cold --schematic
--samples 0` and the same for compression, on the netlists of the same commit. The schematic's
stress, model and mismatch rows were not run at this commit. Mismatch figures are the worst of 20
fixed-seed samples at tt. Limits are the specification's. Every locked row that is built is met at
every corner. The rows powerdown_current and wakeup, which the lock now holds for the power-down
mode, are not built yet and are listed in signoff/pending, so signoff/bitkeel.toml ends SIGNOFF
OPEN. The table is written by doc/results.py from the runs' values.csv.

| row | figure | limit | source | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain | sparams.gain_db | at least 14 dB | extracted | 17.85 | 16.35 | 18.92 | 18.79 |
|  |  |  | schematic | 16.98 | 15.45 | 17.92 | 18.00 |
| gain_mismatch (worst of 20) | sparams.gain_db | at least 14 dB | extracted | 17.40 |  |  |  |
| stability | sparams.mu_min | at least 1 | extracted | 1.159 | 1.173 | 1.172 | 1.147 |
|  |  |  | schematic | 1.227 | 1.207 | 1.208 | 1.217 |
| p1db_typical | compression.p1db_dbm | at least 8 dBm | extracted | 12.36 |  |  |  |
|  |  |  | schematic | 12.62 |  |  |  |
| p1db | compression.p1db_dbm | at least 8 dBm | extracted | 12.36 | 11.10 | 12.25 | 13.50 |
|  |  |  | schematic | 12.62 | 11.31 | 12.55 | 13.77 |
| lv_vds_peak | compression.lv_vds_peak_v | at most 1.3 V | extracted | 0.86 | 0.874 | 0.875 | 0.852 |
|  |  |  | schematic | 0.925 | 0.927 | 0.937 | 0.93 |
| hv_vds_peak | compression.hv_vds_peak_v | at most 3.3 V | extracted | 2.305 | 1.933 | 2.074 | 2.681 |
|  |  |  | schematic | 2.330 | 1.951 | 2.107 | 2.708 |
| pae | compression.pae_pct | at least 12 % | extracted | 32.05 | 29.44 | 36.09 | 34.44 |
|  |  |  | schematic | 31.96 | 29.26 | 36.05 | 34.31 |
| bias_settling | compression.settle_ns | at most 60 ns | extracted | 5.849 | 5.923 | 6.083 | 5.757 |
|  |  |  | schematic | 5.798 | 5.816 | 5.950 | 5.769 |
| supply_sensitivity | supply.iq_sensitivity | at most 0.3 %/% | extracted | 0.201 | 0.218 | 0.249 | 0.259 |
|  |  |  | schematic | 0.22 | 0.235 | 0.248 | 0.226 |
| quiescent_power | idle.pq_mw | at most 40 mW | extracted | 21.50 |  |  |  |
|  |  |  | schematic | 21.85 |  |  |  |
| quiescent_power_mismatch (worst of 20) | idle.pq_mw | at most 40 mW | extracted | 23.20 |  |  |  |
| startup | idle.startup_ns | at most 2000 ns | extracted | 1053 | 1448 | 1723 | 723 |
|  |  |  | schematic | 1045 | 1461 | 1671 | 705 |
| reference_started | idle.iref_ua | at least 10 uA | extracted | 54.39 | 52.33 | 40.35 | 56.16 |
|  |  |  | schematic | 55.50 | 53.17 | 41.18 | 57.65 |
| imd3 | model.imd3_dbc | at most -25 dBc | extracted | -25.73 | -25.88 | -27.37 | -25.65 |
| model_p1db_agreement | model.p1db_error_db | -0.5 to 0.5 dB | extracted | -0.0329 | -0.0222 |  |  |
| imd3_at_p1db (stretch) | model.imd3_p1db_dbc | at most -25 dBc | extracted | -10.97 | -10.41 | -11.27 | -10.58 |
| cg_stress_relief (stretch) | stress.vdg_ratio | at most 0.999 | extracted | 0.92 | 0.905 | 0.924 | 0.922 |
| stability_bond | sparams.mu_min_bond200p | at least 1 | extracted | 1.080 | 1.104 | 1.033 | 1.071 |
|  |  |  | schematic | 1.227 | 1.207 | 1.208 | 1.249 |
| stability_bond_stretch (stretch) | sparams.mu_min_bond300p | at least 1 | extracted | 0.974 | 0.991 | 0.913 | 0.966 |
|  |  |  | schematic | 1.196 | 1.207 | 1.142 | 1.194 |
| power_stage_current | idle.iq_pa_ma | 5.85 to 7.15 mA | extracted | 6.455 | 6.035 | 6.242 | 6.601 |
|  |  |  | schematic | 6.523 | 6.061 | 6.302 | 6.733 |
| core_startup | core_idle.startup_ns | at most 2000 ns | extracted | 1048 |  | 1715 | 718 |

Rows bound at tt alone have no other corners, and core_startup runs at the core's own corners (tt,
ss_cold and ff_cold) in signoff/core.toml, which ends SIGNOFF PASS with zero DRC errors and an LVS
match. The kit's KLayout deck does not report a break of its wide-line spacing rules M2.e and
TM2.bR, so `make spacing` (layout/wide_spacing.py) judges both on the drawn core, and make test runs
it (tests/test_wide_spacing.py). Start-up (startup and core_startup) is counted until the
power-stage current is within 5 % of its final value and each of 23 bias nodes, the common-gate
gates and cg_bias among them, within 2 % of its own. The model's P1dB is compared with the
transistors at tt and ss_hot, as the specification asks. The stretch rows gate nothing.
stability_bond, stability_bond_stretch and power_stage_current are the project's own rows in
signoff/bitkeel.toml.

Other figures on the extracted core at tt: S11 -12.1 dB and S22 -3.8 dB at 1.95 GHz, in-band
(1.7 to 2.2 GHz) mu of at least 1.491, power-stage gate ripple 4.7 mV per volt of rail at 10 MHz,
and stage currents 6.46 mA (power stage), 3.24 mA (driver) and 1.05 mA (bias). The RF lv devices
reach at most 1.09 V gate-source and 0.97 V gate-drain at P1dB at any corner, and 1.30 V and
1.21 V on the steps up to 3 dB past P1dB (ss_cold). The core covers 295 700 um2 (1199 um by
247 um). doc/core_layout.png is drawn from the GDS by layout/plot.py. doc/datasheet.rst gives every
figure with its corner, source and run, and the plots.

### Power-stage current

The power stage's quiescent current comes from the reference through a degenerated turn-around
whose ratio is rhigh over rppd. Over the locked corners it reads 6.04 to 6.60 mA on the extracted
core (row power_stage_current, within 10 % of 6.5 mA) and 6.13 to 6.72 mA on the whole rc netlist.
Over the crossings, on the layout before the tap columns, it read 6.02 to 6.98 mA, within 9 % of
its 6.41 mA at tt then at every hot crossing (doc/crossings.rst). The beta multiplier
alone gave 4.84 mA at ss_cold and about 37 % more than at tt at fast, 1.8 V, 85 C. The kit's
corner files move rhigh and rppd together; its statistical model varies them apart, and no run with
that model was made (global_resistor_spread in signoff/pending).

### Drawn wiring

signoff/wiring.toml holds the drawn wiring. Its cell is the core's rc extraction, on which
`python3 -m bitkeel.measure wiring` takes each path from its device terminals, taken together, to
the far end (the arms with their MIMs and damper taken as shorts, pa_arm with the damper's nominal
rppd value added) and each RF finger's body, alone, to the vss port. sparams and
bench/bias_point.sp run on the whole rc netlist at every corner, and bench/sparams_arm.sp runs the
wired core with each arm's wiring inductance in series. The wiring figures are one value, read
from the layout.

| row | figure | limit | source | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pa_source | wiring.pa_source_ohm | at most 0.3 ohm | extracted | 0.18 | 0.18 | 0.18 | 0.18 |
| pa_mid | wiring.pa_mid_ohm | at most 0.3 ohm | extracted | 0.279 | 0.279 | 0.279 | 0.279 |
| pa_drain | wiring.pa_drain_ohm | at most 0.3 ohm | extracted | 0.227 | 0.227 | 0.227 | 0.227 |
| pa_arm | wiring.pa_arm_ohm | 1.05 to 1.35 ohm | extracted | 1.172 | 1.172 | 1.172 | 1.172 |
| drv_source | wiring.drv_source_ohm | at most 1 ohm | extracted | 0.364 | 0.364 | 0.364 | 0.364 |
| drv_mid | wiring.drv_mid_ohm | at most 1 ohm | extracted | 0.572 | 0.572 | 0.572 | 0.572 |
| drv_drain | wiring.drv_drain_ohm | at most 1 ohm | extracted | 0.234 | 0.234 | 0.234 | 0.234 |
| drv_arm_wiring | wiring.drv_arm_wiring_ohm | at most 0.5 ohm | extracted | 1.102 | 1.102 | 1.102 | 1.102 |
| pa_cs_body | wiring.pa_cs_body_ohm | at most 30 ohm | extracted | 18.88 | 18.88 | 18.88 | 18.88 |
| pa_cg_body | wiring.pa_cg_body_ohm | at most 30 ohm | extracted | 23.76 | 23.76 | 23.76 | 23.76 |
| drv_cs_body | wiring.drv_cs_body_ohm | at most 30 ohm | extracted | 13.19 | 13.19 | 13.19 | 13.19 |
| drv_cg_body | wiring.drv_cg_body_ohm | at most 30 ohm | extracted | 22.87 | 22.87 | 22.87 | 22.87 |
| gain_rc | sparams.gain_db | at least 14 dB | extracted | 18.01 | 16.48 | 18.96 | 18.98 |
| stability_rc | sparams.mu_min | at least 1 | extracted | 1.162 | 1.175 | 1.175 | 1.149 |
| cg_ratio_pa | sparams.cg_ratio_pa | at most 0.2 | extracted | 0.0651 | 0.064 | 0.0589 | 0.0677 |
| cg_ratio_pa_2f0 | sparams.cg_ratio_pa_2f0 | at most 0.5 | extracted | 0.0758 | 0.0764 | 0.0691 | 0.0777 |
| cg_ratio_pa_3f0 | sparams.cg_ratio_pa_3f0 | at most 0.5 | extracted | 0.0933 | 0.097 | 0.0861 | 0.093 |
| cg_ratio_pa_3f0_deg | sparams.cg_ratio_pa_3f0_deg | at most 90 deg | extracted | 63.66 | 69.01 | 65.80 | 58.91 |
| cg_ratio_drv | sparams.cg_ratio_drv | at most 0.2 | extracted | 0.104 | 0.0988 | 0.099 | 0.111 |
| cg_ratio_drv_2f0 | sparams.cg_ratio_drv_2f0 | at most 0.5 | extracted | 0.161 | 0.165 | 0.165 | 0.161 |
| cg_ratio_drv_3f0 | sparams.cg_ratio_drv_3f0 | at most 0.5 | extracted | 0.248 | 0.259 | 0.26 | 0.242 |
| cg_ratio_drv_3f0_deg | sparams.cg_ratio_drv_3f0_deg | at most 90 deg | extracted | 83.56 | 88.18 | 88.40 | 79.39 |
| quiescent_power_rc | bias_point.pq_mw | at most 40 mW | extracted | 21.79 | 18.40 | 17.12 | 24.76 |
| reference_started_rc | bias_point.iref_ua | at least 10 uA | extracted | 56.67 | 53.90 | 41.88 | 59.53 |
| power_stage_current_rc | bias_point.iq_pa_ma | 5.85 to 7.15 mA | extracted | 6.566 | 6.128 | 6.273 | 6.723 |
| gain_arm | sparams_arm.gain_db | at least 14 dB | extracted | 17.88 | 16.39 | 18.96 | 18.82 |
| stability_arm | sparams_arm.mu_min | at least 1 | extracted | 1.141 | 1.155 | 1.152 | 1.128 |
| stability_arm_bond | sparams_arm.mu_min_bond200p | at least 1 | extracted | 1.076 | 1.100 | 1.029 | 1.067 |

The RF devices and their replicas are drawn as cells of four fingers (two for the driver's
common-source device) whose rings overlap, so a substrate tap column stands between every group,
tied through Via1 to a vss bar between the source and drain straps. The worst finger's body lies
within 24 ohm of the vss port, and at 1.95 GHz no body moves more than 1.7 % of its drain
(body_ratio_max, printed by the rc sparams run). Behind the guard ring alone the middle fingers
had sat up to 441 ohm away and swung with their drains.

bench/bias_point.sp takes the stage currents, the reference current and quiescent power from an
operating point, because the idle transient on the whole rc netlist would not fit in CI. A failed
operating point falls back to a transient one, which can leave the beta multiplier dead, so the
bench prints its current and power figures only when the reference current is at least 10 uA. On
the merged netlist at tt it agrees with the end of the idle run within 0.02 %.

The merged netlist carries what the rc extraction puts in series with the bias as well as with the
stages: the beta multiplier's loop (80.6 ohm, mostly the heads' contacts, against its 2.45 kohm
resistor) and the sources of the two common-source replicas (10.5 and 10.3 ohm). vdd runs along the pmos
mirror on a Metal5 band whose left end holds the vdd port, so the mirror's sources sit within
0.3 mV of each other. tests/test_merge_rc.py runs sparams and bench/bias_point.sp at tt on both
netlists side by side and fails beyond 0.3 dB of gain, 0.02 of mu_min or 2 % of the power-stage,
driver or bias current. In the CI run at 8a2f3e1 it reads at tt:

| figure | rc netlist | merged netlist | difference |
| --- | --- | --- | --- |
| gain (dB) | 18.01 | 17.85 | -0.17 dB |
| mu_min | 1.162 | 1.159 | -0.002 |
| power-stage current (mA) | 6.566 | 6.456 | -1.7 % |
| driver current (mA) | 3.284 | 3.245 | -1.2 % |
| bias current from vdd (mA) | 1.047 | 1.051 | +0.4 % |

The merged netlist's common-gate ratio k (0.104 and 0.063) lies below the schematic's (0.142 and
0.082), because the extraction writes its devices with pre_layout=0, under which the kit's cards
drop 10 nm of overlap and the outer fringe that Magic's rules do not put back (about 190 fF of
Cgd on the power stage's common-gate device, of which the extraction restores 68 fF). The
schematic with its four RF devices at pre_layout=0 agrees with the merged netlist within 0.01 of
k and 0.5 dB of gain (tests/test_pre_layout.py). The item is listed in signoff/pending as a tool
limit (schematic_extraction_k).

The driver arm's wiring misses its 0.5 ohm (listed in signoff/pending, with three layout attempts
in the design notes), and its damper is drawn as 2.1 ohm so that the arm's total stays at 3.2 ohm.
Of its 1.10 ohm, about 0.36 ohm is resistance that Magic puts at the damper segments' heads beyond
what the rppd card leaves to the extraction. The arms' loop inductance, bounded from the drawn
geometry, is about 32 pH (power) and 33 pH (driver) against 6 and 20 pH, and
bench/sparams_arm.sp runs with those values.

`make compression-rc CORNER=tt STEPS=3` on the circuit and layout of 8a2f3e1 (run R of the
datasheet) reads on the whole rc netlist an output P1dB of 12.20 dBm and 31.4 % PAE, against
12.27 dBm and 31.7 % on the merged netlist with the same staircase and reading, and 12.36 dBm and
32.0 % from the signed-off bench. The peaks at P1dB are 0.857 V lv drain-source and 2.29 V hv
drain-source on the rc netlist, against 0.851 and 2.30 V merged, so no row misses there. Step by
step the two netlists' gains agree within 0.05 dB under drive and 0.16 dB at the reference level.
The same run at ss_hot was started beside it but had not finished when this was written, so no
figure at ss_hot is given (rc_compression_ss_hot in signoff/pending).

### Ground return

The sparams bench repeats its sweep with a bond wire on each ground pin (vss between vss_drv and
vss_pa at 100 um pitch, k of 0.35 between neighbours and 0.21 across 200 um) and a common coil of
50 pH from the joined pins to the ground of the ports and supplies. With 0.2 nH a pin, mu stays
above 1 at every corner (1.033 worst, at ss_cold, on the extracted core, where it lies at
2.0 GHz), and with the arms' wiring inductance too (1.029 at ss_cold). With 0.3 nH a pin it falls
to 0.913 at ss_cold and 0.966 to 0.991 at the other corners. The return that holds is therefore
0.2 nH on each ground pin with 50 pH in common, and the 0.3 nH stretch is missed. The whole rc
netlist, whose bodies are now tied at the fingers, reads 0.909 to 0.986 with 0.3 nH a pin, close
to the merged netlist, where behind the tap ring alone its lossy bodies had held 1.139. The
separate grounds break the loop that a shared vss closed, and the 470 ohm interstage resistor holds
mu on bond wires at ss_cold, where the flat power-stage current keeps the gain at 18.9 dB (see the
design notes).

### Crossings

`make crossings` runs sparams, compression, supply and idle once, outside CI, at the crossings in
crossings/list, which leave out slow, 2.2 V, 85 C and fast, 1.8 V, -40 C. The runs go side by side
in their own folders and write doc/crossings.rst. It was last run on the layout before the tap
columns, the reference loop's own straps and the vdd band, and was not rerun on this one. On that
extracted core P1dB read at least 10.29 dBm at every crossing (fast, 1.8 V, 85 C), the power-stage
current stayed within 9 % of its value at tt at every hot crossing, and the lv drain-source voltage
stayed at 1.04 V or below on every step. Supply sensitivity missed 0.3 %/% at slow, 1.8 V with
low-resistance passives (0.312 at 85 C and 0.394 at -40 C), with the cg_bias loop closed there. Over
the steps to 3 dB past P1dB the RF lv devices reached 1.405 V gate-source and 1.304 V gate-drain at
slow, 2.2 V, -40 C and 1.326 V gate-source at typical, 2.2 V, -40 C. The model bench was not rerun
at the crossings for this circuit, and the IMD3 misses that it read on the earlier circuit (-23.65
dBc at fast, 2.2 V, -40 C with high-resistance passives and -24.54 dBc at slow, 2.2 V, -40 C) stay
open. At slow, 2.2 V, 85 C the transistors' two-tone IMD3 misses -25 dBc, with the lower product the
worse. These cases are listed in signoff/pending with their figures.

## Ports

| pin | function |
| --- | --- |
| rf_in | RF input, 50 ohm source |
| rf_out | RF output, 50 ohm load |
| vdd | bias rail, reference, cg_bias generator and replicas (1.05 mA at tt) |
| vdd_drv | driver drain rail through Ld (3.24 mA at tt) |
| vdd_pa | power-stage drain rail through Lp (6.46 mA quiescent at tt) |
| vss | bias ground and every substrate tap |
| vss_drv | driver ground: its sources, its feedback arm, the input network and the interstage |
| vss_pa | power-stage ground: its sources, its feedback arm and the output network |

All three supply pins join the one 2.0 V rail in use, and all three ground pins join the package
ground. They are separate so that each branch can be measured and routed apart, and so that the
power stage's current does not drive the driver's source through a shared return. vss_drv and
vss_pa tap no substrate, which the LVS match of signoff/core.toml shows: a tap on either would
merge it with vss.

## Use

The project needs ngspice, Magic, netgen, KLayout, OpenVAF and the `signoff` tool on the PATH,
and the IHP SG13G2 kit under $PDK_ROOT (the folder that holds ihp-sg13g2). Every target that
needs the kit checks PDK_ROOT first and stops with an error that names it. Two commands set up a
fresh clone and run the work:

    make tt      # the virtual environment, the layout and both extractions, then sparams and compression at tt; prints gain, P1dB and PAE
    make test    # pytest beside signoff run on signoff/core.toml, signoff/bitkeel.toml and signoff/wiring.toml

`make venv` makes a virtual environment in .venv from pyproject.toml, and the other targets make
it when they need it. It holds numpy, scipy, scikit-rf, matplotlib, the klayout Python module and
pytest, with the project's package installed editable, so edits under bitkeel/ need no new
install. Every script of the Makefile runs on the environment's python, and the Makefile puts
.venv/bin first on the PATH of every target, where the benches' `python3 -m bitkeel.measure`
lines find it. The commands of this README that run outside make (`python -m bitkeel.measure`,
`signoff sim` and `signoff run`) need the same environment. After `make venv`, enter it in the
clone's root with

    . .venv/bin/activate

`make layout` draws the core into build/layout/core.gds, and `make spacing` checks it against
M2.e and TM2.bR and exits non-zero on a break. `make pex` extracts it twice: with
capacitance only, merged into one instance per device (build/extracted/core_merged_unwired.spice),
and with resistance and capacitance (build/extracted/core_rc.spice). It then measures the drawn
wiring's resistance on the rc extraction with `python3 -m bitkeel.wiring` and writes
build/extracted/core_merged.spice, the merged core with each stage path's resistance in series,
which every row of signoff/bitkeel.toml simulates. It also writes
build/extracted/bitkeel_arm_inductance.spice, the same amplifier with each feedback arm's wiring
inductance in series (ARM_INDUCTANCE_PA and ARM_INDUCTANCE_DRV, 32 and 33 pH), for
bench/sparams_arm.sp. `make osdi` compiles the envelope model with OpenVAF into
build/model/bitkeel_pa.osdi. These files are remade only when one of their sources is newer, so a
second `make tt` starts simulating at once.

| built file | sources |
| --- | --- |
| build/layout/core.gds | layout/core.tcl, layout/fixup.py |
| build/extracted/core_rc.spice, core_fingers.spice, core_merged_unwired.spice | the GDS, layout/merge_fingers.py, netlist/*.spice, signoff/wiring.toml, signoff/core.toml, signoff/core.limits.toml |
| build/extracted/core_merged.spice, bitkeel_arm_inductance.spice | core_merged_unwired.spice, core_rc.spice, bitkeel/wiring.py, bitkeel/units.py, bitkeel/__init__.py, ARM_INDUCTANCE_PA, ARM_INDUCTANCE_DRV |
| build/model/bitkeel_pa.osdi | model/bitkeel_pa.va |

`make plot` redraws doc/core_layout.png. `make supply` runs the supply bench at tt, `make
corners` runs sparams and compression on the schematic at every corner, and `make crossings` runs
the crossings. `make model` runs the model bench on the extracted core and leaves its records in
run/, so that `python -m bitkeel.measure imd3 run/twotone.raw` prints IMD3 in dBc. `make
twotone-transistor` then runs the extracted amplifier's own two-tone transient at the model's
level. Both take CORNER=ss_hot (or ss_cold or ff_cold, the corners of
signoff/bitkeel.limits.toml) and write to run/CORNER/ there. Any other CORNER stops make before
it builds anything. `make plots` redraws the datasheet's plots from fresh runs, with the model
sweep and both two-tone records at tt from run/. It stops at once when one of them is missing and
names the target that makes it.

`make compression-rc CORNER=...` holds the large-signal figures of the whole rc netlist beside
the merged netlist's, outside CI. It runs the signed-off compression bench on the merged netlist at
CORNER, then bench/compression_steps.sp on both netlists, a reference level at -25 dBm and STEPS
1 dB steps (five unless given) from 1 dB below that run's input P1dB, 24 ns a level (the 39-period
window, the 2 ns edge and 2 ns of settling). Both are read by `python -m bitkeel.measure steps`,
the compression command's reading without its coarse pass and settling fit. It prints output
P1dB, PAE, gain and the peak device voltages of all three runs side by side, then the steps level
by level, and leaves its records in build/compression_rc/CORNER/, so that CORNER=tt and
CORNER=ss_hot can run side by side once `make pex` is up to date. Every level costs the rc netlist
about 23 minutes on one thread, so its configuration (bench/compression_rc.toml, kept outside
signoff/ so that CI does not run it) raises signoff's time-out to five hours with patience.

CI runs `.ci/run`, which installs make, patch and python3-venv from Debian where the machine
lacks them, checks that the tools above are on the PATH, makes the virtual environment in the
clone, prints signoff/pending and runs `make test`, which runs pytest beside the three sign-off
runs. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
signoff/core.toml ends SIGNOFF PASS. signoff/bitkeel.toml ends SIGNOFF OPEN, because the lock's
rows powerdown_current and wakeup are not built yet, and signoff/wiring.toml ends SIGNOFF OPEN,
because its row drv_arm_wiring is missed. Both are listed in signoff/pending. The other rows left
there are the project's own cases, which no row judges, and CI prints them.

## Run time

A whole `.ci/run` in a fresh clone of 8a2f3e1 with an empty HOME and no PYTHON_EXE (the virtual
environment, the layout and both extractions, then pytest beside `signoff run` on the three
configurations with their planted faults) took 27 min 41 s of wall time and 139.8 CPU-minutes
(8319 s user and 67 s system, measured with /usr/bin/time) on an 8-core machine, while the two
`make compression-rc` runs below took two more cores beside it. pytest alone took 14 min 41 s of
that, 122 tests. On a
fresh clone of 5238858 (this Makefile, with the core before the flat power-stage current), with an
empty HOME and no PYTHON_EXE, `make tt` took 308 CPU-seconds the first time (the environment, the layout and both
extractions, then sparams and compression at tt) and 280 CPU-seconds the second, which starts
simulating at once. CPU per bench at tt on the extracted core, one sample, from separate
`signoff sim` runs with /usr/bin/time at 796785c, before the bias changes of this commit:

| bench | CPU at tt |
| --- | --- |
| sparams | 12 s |
| compression | 204 s |
| supply | 10 s |
| idle | 12 s |
| stress | 255 s |
| model | 205 s |
| core_idle (signoff/core.toml) | 12 s |
| wiring (signoff/wiring.toml) | 10 s |
| sparams on the rc extraction (signoff/wiring.toml) | 342 s |
| sparams_arm (signoff/wiring.toml) | 4 s |

On the layout of 8197e38, one `signoff sim` at a time with /usr/bin/time:

| run | CPU | wall |
| --- | --- | --- |
| bias_point on the rc extraction, tt | 56 s | 56 s |
| bias_point on the rc extraction, ss_hot | 40 s | 40 s |
| bias_point on the rc extraction, ss_cold | 56 s | 57 s |
| bias_point on the rc extraction, ff_cold | 215 s | 216 s |
| bias_point on the merged netlist, tt | 12 s | 12 s |
| tests/test_merge_rc.py (four runs on two workers) | 437 s | 341 s |
| the rest of tests/ | 23 s | 25 s |

On the rc netlist of that earlier layout, pytest took about 7.5 minutes of wall time, so `make
test` runs it beside the three sign-off runs instead of before them.

`make compression-rc CORNER=tt STEPS=3` took 7290 s on the rc netlist (the reference level and
three steps, 96 ns, one thread, with a whole CI run beside it for part of the time), 56 s for the
same steps on the merged netlist and about 5 minutes for the signed-off bench.

## Envelope model

model/bitkeel_pa.va is a complex-envelope AM-AM and AM-PM model with ports in_i, in_q, out_i and
out_q. With x the squared input envelope and u = min(x, x_top) / x_top, the output is the input
times a(u) exp(j p(u)), where a and p are polynomials of degree up to 10. Beyond x_top the output
amplitude and phase are held at their values there. The model has no delay, timer or event.

The model bench (`python3 -m bitkeel.model`, a command bench of signoff/bitkeel.toml) runs the
compression deck on the corner's core, fits the polynomials to the reference level and the coarse
levels only, and runs the model's CW sweep for its P1dB. p1db_error_db compares that P1dB with the
transistors' fine pass, which the fit never sees. The fit stops at the first coarse level 4.5 dB
above the coarse P1dB, follows a monotonic interpolation of the levels on a 0.1 dB grid, and keeps
the degree closest to it whose output never falls (bitkeel/fit.py). The bench then sets two tones
at -2.5 and +2.5 MHz so that their total output lies 3 dB below the model's P1dB (and at P1dB) and
prints imd3_dbc and imd3_p1db_dbc through `python -m bitkeel.measure imd3`. It exits non-zero when
an ngspice run fails, aborts or ends short. The extracted amplifier's own two-tone transient reads IMD3
-26.14, -26.11, -27.42 and -26.42 dBc at tt, ss_hot, ss_cold and ff_cold against the model's
-26.56, -26.51, -27.76 and -26.75 dBc at the same input level, so the model reads 0.33 to 0.43 dB
better (`make model CORNER=...` then `make twotone-transistor CORNER=...` at 1cbdf14, outside
CI).

## Measurement

`python -m bitkeel.measure` has the subcommands sparams, compression, steps, imd3, supply, idle,
bias_point, stress and wiring. Each prints figures as `name = number`, and only after every input is read. It exits
non-zero on a missing, garbled or truncated record, on a record that ends short of its stop time,
on an incomplete window, on a sweep that does not span 0.1 to 10 GHz at 50 points a decade, and on a
two-tone record whose last two envelope periods disagree. imd3 takes a complex envelope (out_i and
out_q by default), or a passband vector demodulated at the carrier (`--carrier 1.95G --vector
vout`). wiring reads an rc extraction of the core and exits non-zero on an unparsed line, a missing
terminal group, an open path or a singular solve.

## Documents

doc/datasheet.rst is the datasheet, with every figure, its source and its run, and the plots drawn
by doc/plots.py. doc/design_review.rst holds the reviews of the architecture, of the first cut, of
the second cut, of the envelope model, of the drawn and extracted amplifier and of the re-centred
design, with the test that covers each finding.
doc/design_notes.rst records each design failure met, with its cause and fix, and each attempt at a
case that still misses. doc/crossings.rst holds the crossings, written by crossings/table.py, and
doc/results.py writes the results tables of this README and the datasheet from the runs'
values.csv files.
