# bitkeel

bitkeel is a 1.95 GHz two-stage cascode power-amplifier driver with its own bias, built as IP on
IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and delivers about
12.6 dBm of output-referred 1 dB compression at 19.2 dB of gain into 50 ohm at typical.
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

Every extracted figure below is from one whole `.ci/run` in a fresh clone of commit 1cbdf14 with
an empty HOME and no PYTHON_EXE (`signoff run` on signoff/bitkeel.toml, signoff/core.toml and
signoff/wiring.toml). The rows of signoff/bitkeel.toml run on the drawn core (layout/core.tcl),
extracted by `make pex` with capacitance only, merged into one instance per device (one finger's
width, m fingers), with each stage path's resistance from the rc extraction in series. The
schematic figures are from `signoff sim signoff/bitkeel.toml sparams idle supply --corner
tt,ss_hot,ss_cold,ff_cold --schematic --samples 0` and the same for compression, at the same
commit. The schematic's stress, model and mismatch rows were not run at this commit. Mismatch
figures are the worst of 20 fixed-seed samples at tt. Limits are the specification's. Every
locked row that is built is met at every corner. The rows powerdown_current and wakeup, which the
lock now holds for the power-down mode, are not built yet and are listed in signoff/pending, so
signoff/bitkeel.toml ends SIGNOFF OPEN. The table is written by doc/results.py from the runs'
values.csv.

| row | figure | limit | source | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain | sparams.gain_db | at least 14 dB | extracted | 18.54 | 17.23 | 19.90 | 19.40 |
|  |  |  | schematic | 17.18 | 15.71 | 18.15 | 18.17 |
| gain_mismatch (worst of 20) | sparams.gain_db | at least 14 dB | extracted | 17.88 |  |  |  |
| stability | sparams.mu_min | at least 1 | extracted | 1.189 | 1.204 | 1.205 | 1.175 |
|  |  |  | schematic | 1.224 | 1.207 | 1.208 | 1.215 |
| p1db_typical | compression.p1db_dbm | at least 8 dBm | extracted | 12.17 |  |  |  |
|  |  |  | schematic | 12.59 |  |  |  |
| p1db | compression.p1db_dbm | at least 8 dBm | extracted | 12.17 | 10.88 | 12.04 | 13.34 |
|  |  |  | schematic | 12.59 | 11.29 | 12.52 | 13.75 |
| lv_vds_peak | compression.lv_vds_peak_v | at most 1.3 V | extracted | 0.866 | 0.882 | 0.879 | 0.857 |
|  |  |  | schematic | 0.931 | 0.934 | 0.943 | 0.936 |
| hv_vds_peak | compression.hv_vds_peak_v | at most 3.3 V | extracted | 2.279 | 1.906 | 2.046 | 2.655 |
|  |  |  | schematic | 2.325 | 1.946 | 2.101 | 2.704 |
| pae | compression.pae_pct | at least 12 % | extracted | 31.80 | 29.24 | 35.84 | 34.18 |
|  |  |  | schematic | 32.04 | 29.38 | 36.15 | 34.38 |
| bias_settling | compression.settle_ns | at most 60 ns | extracted | 5.591 | 5.729 | 5.955 | 5.455 |
|  |  |  | schematic | 5.795 | 5.811 | 5.951 | 5.763 |
| supply_sensitivity | supply.iq_sensitivity | at most 0.3 %/% | extracted | 0.194 | 0.223 | 0.255 | 0.247 |
|  |  |  | schematic | 0.22 | 0.235 | 0.248 | 0.226 |
| quiescent_power | idle.pq_mw | at most 40 mW | extracted | 21.48 |  |  |  |
|  |  |  | schematic | 21.85 |  |  |  |
| quiescent_power_mismatch (worst of 20) | idle.pq_mw | at most 40 mW | extracted | 22.74 |  |  |  |
| startup | idle.startup_ns | at most 2000 ns | extracted | 1070 | 1484 | 1738 | 736 |
|  |  |  | schematic | 1045 | 1461 | 1671 | 705 |
| reference_started | idle.iref_ua | at least 10 uA | extracted | 55.50 | 53.17 | 41.18 | 57.65 |
|  |  |  | schematic | 55.50 | 53.17 | 41.18 | 57.65 |
| imd3 | model.imd3_dbc | at most -25 dBc | extracted | -26.56 | -26.51 | -27.76 | -26.75 |
| model_p1db_agreement | model.p1db_error_db | -0.5 to 0.5 dB | extracted | -0.031 | -0.0214 |  |  |
| imd3_at_p1db (stretch) | model.imd3_p1db_dbc | at most -25 dBc | extracted | -12.83 | -12.99 | -11.89 | -12.35 |
| cg_stress_relief (stretch) | stress.vdg_ratio | at most 0.999 | extracted | 0.918 | 0.905 | 0.924 | 0.92 |
| stability_bond | sparams.mu_min_bond200p | at least 1 | extracted | 1.071 | 1.094 | 1.017 | 1.055 |
|  |  |  | schematic | 1.227 | 1.207 | 1.208 | 1.249 |
| stability_bond_stretch (stretch) | sparams.mu_min_bond300p | at least 1 | extracted | 0.981 | 1.010 | 0.929 | 0.97 |
|  |  |  | schematic | 1.190 | 1.207 | 1.136 | 1.188 |
| power_stage_current | idle.iq_pa_ma | 5.85 to 7.15 mA | extracted | 6.405 | 5.962 | 6.178 | 6.601 |
|  |  |  | schematic | 6.523 | 6.061 | 6.302 | 6.733 |
| core_startup | core_idle.startup_ns | at most 2000 ns | extracted | 1064 |  | 1730 | 731 |

Rows bound at tt alone have no other corners, and core_startup runs at the core's own corners (tt,
ss_cold and ff_cold) in signoff/core.toml, which ends SIGNOFF PASS with zero DRC errors and an LVS
match. Start-up (startup and core_startup) is counted until the power-stage current is within 5 %
of its final value and each of 23 bias nodes, the common-gate gates and cg_bias among them, within
2 % of its own. The model's P1dB is compared with the transistors at tt and ss_hot, as the
specification asks. The stretch rows gate nothing. stability_bond, stability_bond_stretch and
power_stage_current are the project's own rows in signoff/bitkeel.toml.

Other figures on the extracted core at tt: S11 -12.1 dB and S22 -3.5 dB at 1.95 GHz, in-band
(1.7 to 2.2 GHz) mu of at least 1.465, power-stage gate ripple 4.7 mV per volt of rail at 10 MHz,
and stage currents 6.41 mA (power stage), 3.25 mA (driver) and 1.08 mA (bias). The RF lv devices
reach at most 1.07 V gate-source and 0.93 V gate-drain at P1dB at any corner, and 1.27 V and
1.17 V on the steps up to 3 dB past P1dB (ss_cold). The core covers 295 600 um2 (1199 um by
247 um). doc/core_layout.png is drawn from the GDS by layout/plot.py. doc/datasheet.rst gives every
figure with its corner, source and run, and the plots.

### Power-stage current

The power stage's quiescent current comes from the reference through a degenerated turn-around
whose ratio is rhigh over rppd. Over the locked corners it reads 5.96 to 6.60 mA on the extracted
core (row power_stage_current, within 10 % of 6.5 mA), and over the crossings 6.02 to 6.98 mA,
within 9 % of its 6.41 mA at tt at every hot crossing (doc/crossings.rst). The beta multiplier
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

TABLE_WIRING

The RF devices and their replicas are drawn as cells of four fingers (two for the driver's
common-source device) whose rings overlap, so a substrate tap column stands between every group,
tied through Via1 to a vss bar between the source and drain straps. The worst finger's body lies
within 24 ohm of the vss port, and at 1.95 GHz no body moves more than BODY_RATIO of its drain
(body_ratio_max, printed by the rc sparams run). Behind the guard ring alone the middle fingers
had sat up to 441 ohm away and swung with their drains.

bench/bias_point.sp takes the stage currents, the reference current and quiescent power from an
operating point, because the idle transient on the whole rc netlist would not fit in CI. A failed
operating point falls back to a transient one, which can leave the beta multiplier dead, so the
bench prints its current and power figures only when the reference current is at least 10 uA. On
the merged netlist at tt it agrees with the end of the idle run within 0.02 %.

The merged netlist carries what the rc extraction puts in series with the bias as well as with the
stages: the beta multiplier's loop (80.6 ohm, mostly the heads' contacts, against its 2.45 kohm
resistor) and the sources of the two common-source replicas (11 ohm each). vdd runs along the pmos
mirror on a Metal5 band whose left end holds the vdd port, so the mirror's sources sit within
0.3 mV of each other. tests/test_merge_rc.py runs sparams and bench/bias_point.sp at tt on both
netlists side by side and fails beyond 0.3 dB of gain, 0.02 of mu_min or 2 % of the power-stage,
driver or bias current. At tt it reads:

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

COMPRESSION_RC

### Ground return

The sparams bench repeats its sweep with a bond wire on each ground pin (vss between vss_drv and
vss_pa at 100 um pitch, k of 0.35 between neighbours and 0.21 across 200 um) and a common coil of
50 pH from the joined pins to the ground of the ports and supplies. With 0.2 nH a pin, mu stays
above 1 at every corner (1.017 worst, at ss_cold, on the extracted core, where it lies at
2.09 GHz), and with the arms' wiring inductance too (1.013 at ss_cold). With 0.3 nH a pin it falls
to 0.929 at ss_cold and 0.970 to 1.010 at the other corners. The return that holds is therefore
0.2 nH on each ground pin with 50 pH in common, and the 0.3 nH stretch is missed. The whole rc
netlist, with its lower gain, keeps mu of at least 1.139 with 0.3 nH a pin. The separate grounds
break the loop that a shared vss closed, and the 470 ohm interstage resistor holds mu on bond wires
at ss_cold, where the flat power-stage current keeps the gain at 19.9 dB (see the design notes).

### Crossings

`make crossings` runs sparams, compression, supply and idle once at the crossings of the
specification's ranges that the locked corners leave out, outside CI, side by side in their own
folders, and writes doc/crossings.rst. On the extracted core P1dB reads at least 10.29 dBm at every
crossing (fast, 1.8 V, 85 C), the power-stage current stays within 9 % of its value at tt at every
hot crossing, and the lv drain-source voltage stays at 1.04 V or below on every step. Supply
sensitivity misses 0.3 %/% at slow, 1.8 V with low-resistance passives (0.312 at 85 C and 0.394 at
-40 C), now with the cg_bias loop closed there. Over the steps to 3 dB past P1dB the RF lv devices
reach 1.405 V gate-source and 1.304 V gate-drain at slow, 2.2 V, -40 C and 1.326 V gate-source at
typical, 2.2 V, -40 C. The model bench was not rerun at the crossings for this circuit, and the
IMD3 misses that it read on the earlier circuit (-23.65 dBc at fast, 2.2 V, -40 C with
high-resistance passives and -24.54 dBc at slow, 2.2 V, -40 C) stay open. These cases are listed in
signoff/pending with their figures.

## Ports

| pin | function |
| --- | --- |
| rf_in | RF input, 50 ohm source |
| rf_out | RF output, 50 ohm load |
| vdd | bias rail, reference, cg_bias generator and replicas (1.08 mA at tt) |
| vdd_drv | driver drain rail through Ld (3.25 mA at tt) |
| vdd_pa | power-stage drain rail through Lp (6.41 mA quiescent at tt) |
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

`make layout` draws the core into build/layout/core.gds. `make pex` extracts it twice: with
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

A whole `.ci/run` in a fresh clone of 1cbdf14 with an empty HOME and no PYTHON_EXE (the virtual
environment, pytest, the layout and both extractions, and `signoff run` on the three
configurations side by side with their planted faults) took 28 min 15 s of wall time and
131.6 CPU-minutes (7832 s user and 67 s system, measured with /usr/bin/time) on an 8-core machine,
while `make model` and `make twotone-transistor` ran one corner after another beside it. On a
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

From these runs and the four runs of tests/test_merge_exact.py (74 s at most each, side by side),
pytest takes about 7.5 minutes of wall time, so `make test` runs it beside the three sign-off runs
instead of before them. A whole CI run with this change was not timed.

`make compression-rc CORNER=tt STEPS=2` on the same layout ran the signed-off compression bench
in 4 min 40 s, the two steps on the merged netlist in 37 s and on the rc netlist in 4127 s, one
after another on one thread each.

| figure at tt | signed-off bench, merged | two steps, merged | two steps, rc |
| --- | --- | --- | --- |
| iref_ua | 55.50 | 55.50 | 53.40 |
| p1db_dbm | 12.17 | 12.09 | not bracketed |
| pae_pct | 31.80 | 31.50 | not bracketed |
| gain_ss_db | 18.57 | 18.56 | 15.71 |
| lv_vds_peak_all_v | 0.901 | 0.859 | 0.830 |
| gain at -6.39 dBm, dB | | 18.02 | 15.92 |
| gain at -5.39 dBm, dB | | 17.52 | 15.68 |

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
