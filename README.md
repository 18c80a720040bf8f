# bitkeel

bitkeel is a 1.95 GHz two-stage cascode power-amplifier driver with its own bias, built as IP on
IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and delivers about
9 dBm of output-referred 1 dB compression at 20 dB of gain into 50 ohm at typical. Each stage stacks
an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate device. The common-gate
gates are not bypassed. Each is fed from cg_bias through a resistor-capacitor network that holds the
gate at about 0.1 of the drain swing, so the signal coupled through Cgd and Cgs returns as negative
feedback and part of the drain swing moves off the common-gate device.

```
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
```

The core (netlist/core.spice) is the drawn cell. It holds the beta-multiplier reference, the
cg_bias generator, the cascoded replicas that set both stage currents, both feedback networks and
both cascode pairs. cg_bias comes from a replica of the common-gate source level closed through a
pmos follower, so its current source never sits at the rail. Each replica is made of fingers of its
RF device (four for the power stage, two for the driver) under an hv cascode gated by cg_bias, so it
runs at the RF device's drain-source voltage. The coils (lumped, Q of 10 at 1.95 GHz), the cap_cmim
matching network, the input termination, the interstage damping resistor and the output bleed
resistor are in netlist/bitkeel.spice, outside the core.

## Results

Every extracted figure below is from one whole `signoff run signoff/bitkeel.toml` on the drawn core
(layout/core.tcl), extracted by `make pex` with capacitance only and its fingers merged into one
instance per device. The schematic figures are from `signoff sim signoff/bitkeel.toml BENCH
--corner CORNER --schematic` on the same netlists. Mismatch figures are 20 fixed-seed samples at tt.
Limits are the specification's, and every row is met.

| row | figure | limit | netlist | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain | sparams.gain_db (dB) | at least 14 | extracted | 20.31 | 20.26 | 17.08 | 19.68 |
| | | | schematic | 18.67 | 18.75 | 15.57 | 17.90 |
| gain_mismatch | sparams.gain_db, worst of 20 (dB) | at least 14 | extracted | 19.18 | | | |
| | | | schematic | 18.20 | | | |
| stability | sparams.mu_min | above 1 | extracted | 1.226 | 1.207 | 1.208 | 1.249 |
| | | | schematic | 1.226 | 1.207 | 1.208 | 1.249 |
| p1db_typical, p1db | compression.p1db_dbm (dBm) | at least 8 | extracted | 9.36 | 8.33 | 10.59 | 9.88 |
| | | | schematic | 9.38 | 8.36 | 10.60 | 9.91 |
| pae | compression.pae_pct (%) | at least 12 | extracted | 20.5 | 18.4 | 27.2 | 21.1 |
| | | | schematic | 20.0 | 18.2 | 26.5 | 20.5 |
| lv_vds_peak | compression.lv_vds_peak_v (V) | at most 1.3 | extracted | 1.17 | 1.19 | 1.26 | 1.15 |
| | | | schematic | 1.19 | 1.19 | 1.28 | 1.16 |
| hv_vds_peak | compression.hv_vds_peak_v (V) | at most 3.3 | extracted | 1.93 | 1.62 | 1.89 | 2.22 |
| | | | schematic | 1.93 | 1.62 | 1.89 | 2.21 |
| bias_settling | compression.settle_ns (ns) | at most 60 | extracted | 5.5 | 5.3 | 5.8 | 5.7 |
| | | | schematic | 5.6 | 5.3 | 5.7 | 5.7 |
| supply_sensitivity | supply.iq_sensitivity (%/%) | at most 0.3 | extracted | 0.184 | 0.179 | 0.234 | 0.231 |
| | | | schematic | 0.196 | 0.180 | 0.262 | 0.232 |
| quiescent_power | idle.pq_mw (mW) | at most 40 | extracted | 19.5 | | | |
| | | | schematic | 19.5 | | | |
| quiescent_power_mismatch | idle.pq_mw, worst of 20 (mW) | at most 40 | extracted | 21.0 | | | |
| | | | schematic | 21.4 | | | |
| startup | idle.startup_ns (ns) | at most 2000 | extracted | 898 | 1257 | 1498 | 610 |
| | | | schematic | 893 | 1249 | 1434 | 606 |
| reference_started | idle.iref_ua (uA) | at least 10 | extracted | 56.0 | 63.6 | 35.9 | 47.5 |
| cg_stress_relief (stretch) | stress.vdg_ratio | at most 0.999 | extracted | 0.951 | 0.956 | 0.910 | 0.944 |
| | | | schematic | 0.936 | 0.933 | 0.905 | 0.933 |
| core_startup (core alone) | core_idle.startup_ns (ns) | at most 2000 | extracted | 897 | | 1500 | 608 |
| imd3, model_p1db_agreement, imd3_at_p1db (stretch) | model bench | | | not built | | | |

Rows bound at tt alone have no other corners, and core_startup runs at the core's own corners (tt,
ss_cold and ff_cold) in `signoff run signoff/core.toml`, which ends SIGNOFF PASS with zero DRC
errors and an LVS match. The model rows are not measured, because the envelope model is not built
yet, and they stand in signoff/pending. The stretch row imd3_at_p1db gates nothing.

Other figures at tt on the extracted core: S11 -12.4 dB and S22 -2.8 dB at 1.95 GHz, in-band
(1.7 to 2.2 GHz) mu of at least 1.27, common-gate gate-to-drain ratio 0.12 (driver) and 0.10 (power
stage) at the carrier, power-stage gate ripple 2.9 mV per volt of rail at 10 MHz, lowest lv
drain-source voltage 0.10 V at P1dB, and mirror ratios 99.4 and 59.8 against 100 and 60. The core
covers 188 533 um2 (about 1015 um by 186 um). doc/core_layout.png is drawn from the GDS by
layout/plot.py.

### Ground return

Every shunt element of the matching returns through vss, so the sparams bench repeats its sweep
with a coil between the amplifier's vss and the ground of the ports and supplies. On the extracted
core, mu stays above 1 with 40 pH at every corner (1.03 at tt, 1.06 at ss_hot, 1.20 at ss_cold,
1.04 at ff_cold) and falls below 1 at 60 pH except at ss_cold, which holds to 80 pH. These figures
are from a scratch scan with the sparams deck at 20 pH steps. The bench itself prints mu with 0.1 nH
(0.72 at tt, 0.93 at ss_cold) and 0.2 nH (0.30 at tt). The return to the ports' ground must
therefore stay under 40 pH, which is short of the 0.2 nH that the design aims at and is listed in
signoff/pending.

### Crossings

`make crossings` runs sparams, compression, supply and idle once at the crossings of the
specification's ranges that the locked corners leave out, outside CI, and writes doc/crossings.rst.
On the extracted core P1dB misses 8 dBm at the hot crossings (fast at 1.8 and 2.2 V, typical at
1.8 V, slow with low-resistance passives), and the lv drain-source voltage passes 1.3 V at slow and
cold at 2.2 V. These cases are listed in signoff/pending with their figures, and the design notes
record three attempts at the hot P1dB.

## Ports

| pin | function |
| --- | --- |
| rf_in | RF input, 50 ohm source |
| rf_out | RF output, 50 ohm load |
| vdd | bias rail, reference, cg_bias generator and replicas (0.8 mA at tt) |
| vdd_drv | driver drain rail through Ld (3.4 mA at tt) |
| vdd_pa | power-stage drain rail through Lp (5.6 mA quiescent at tt) |
| vss | ground and substrate |

All three supply pins join the one 2.0 V rail in use. They are separate so that each branch can be
measured and routed apart.

## Use

Two commands set up a fresh machine and run the work:

    make tt      # draws and extracts the core, then sparams and compression at tt; prints gain, P1dB and PAE
    make test    # pytest on the measurement package, then signoff run on signoff/core.toml and signoff/bitkeel.toml

`make layout` draws the core into build/layout/core.gds, `make pex` extracts it into
build/extracted/core_merged.spice, and `make plot` redraws doc/core_layout.png. `make supply` runs
the supply bench at tt, `make corners` runs sparams and compression on the schematic at every
corner, and `make crossings` runs the crossings. `make model` is not built yet and exits with an
error. CI runs `.ci/run`, which makes the virtual environment (numpy, scipy, scikit-rf, pytest) in
the clone, prints signoff/pending and runs `make test`.

The project needs the `signoff` tool on the PATH, besides ngspice, Magic, netgen, KLayout with its
Python module, and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. While signoff/pending holds rows, the amplifier's run
ends SIGNOFF OPEN.

## Run time

A whole `.ci/run` in a fresh clone with an empty HOME (pytest, the layout and its extraction,
`signoff run` on both configurations with their planted faults) took 5 min 58 s of wall time and
27.6 CPU-minutes (1633 s user and 22 s system, measured with `time`) on an 8-core machine, against the budget of 110 CPU-minutes. CPU per bench at tt
on the extracted core, one sample, from separate `signoff sim` runs with /usr/bin/time:

| bench | CPU at tt |
| --- | --- |
| sparams | 10 s |
| compression | 149 s |
| supply | 8 s |
| idle | 10 s |
| stress | 178 s |
| core_idle (signoff/core.toml) | 10 s |

## Measurement

`python -m bitkeel.measure` has the subcommands sparams, compression, imd3, supply, idle and
stress. Each prints figures as `name = number`, and only after every input is read. It exits
non-zero on a missing, garbled or truncated record, on a record that ends short of its stop time,
on an incomplete window, on a sweep that does not span 0.1 to 10 GHz at 50 points a decade, and on a
two-tone record whose last two envelope periods disagree.

## Documents

doc/design_review.rst holds the reviews of the architecture, of the first cut and of the second
cut, with the test that covers each finding. doc/design_notes.rst records each design failure met,
with its cause and fix, and each attempt at a case that still misses. doc/crossings.rst holds the
crossings.
