# bitkeel

bitkeel is a 1.95 GHz two-stage cascode power-amplifier driver with its own bias, built as IP on
IHP SG13G2. It runs from a shared 2.0 V analog rail (1.8 to 2.2 V, -40 to 85 C) and delivers about
9 dBm of output-referred 1 dB compression at 20 dB of gain into 50 ohm at typical. Each stage stacks
an sg13_lv_nmos common-source device under an sg13_hv_nmos common-gate device. The common-gate
gates are not bypassed. Each is fed from cg_bias through a resistor-capacitor network that holds the
gate at about 0.13 of the drain swing, so the signal coupled through Cgd and Cgs returns as negative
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

The core (netlist/core.spice) holds the beta-multiplier reference, the mirror distribution with its
replica diodes and cg_bias replica stack, both feedback networks and both cascode pairs. The coils
(lumped, Q of 10 at 1.95 GHz), the cap_cmim matching network, the input termination, the interstage
damping resistor and the output bleed resistor are in netlist/bitkeel.spice, outside the core.

## Results

Every figure below is from the whole `signoff run signoff/bitkeel.toml` on the schematic (no layout
is drawn yet), with the post scripts of the bitkeel package. Mismatch figures are 20 fixed-seed
samples at tt. Limits are the specification's.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- |
| gain | sparams.gain_db (dB) | at least 14 | 20.00 | 20.28 | 18.03 | 18.69 |
| gain_mismatch | sparams.gain_db, worst of 20 (dB) | at least 14 | 18.62 | | | |
| stability | sparams.mu_min | above 1 | 1.106 | 1.098 | 1.099 | 1.116 |
| p1db_typical, p1db | compression.p1db_dbm (dBm) | at least 8 | 9.29 | **7.33** | 10.36 | 10.21 |
| pae | compression.pae_pct (%) | at least 12 | 22.8 | 18.3 | 30.7 | 24.5 |
| lv_vds_peak | compression.lv_vds_peak_v (V) | at most 1.3 | 1.10 | 1.05 | 1.20 | 1.08 |
| hv_vds_peak | compression.hv_vds_peak_v (V) | at most 3.3 | 1.87 | 1.56 | 1.82 | 2.19 |
| bias_settling | compression.settle_ns (ns) | at most 60 | 5.4 | 4.9 | 5.9 | 5.6 |
| supply_sensitivity | supply.iq_sensitivity (%/%) | at most 0.3 | 0.185 | **0.597** | **0.356** | 0.239 |
| quiescent_power | idle.pq_mw (mW) | at most 40 | 17.3 | | | |
| quiescent_power_mismatch | idle.pq_mw, worst of 20 (mW) | at most 40 | 18.8 | | | |
| startup | idle.startup_ns (ns) | at most 2000 | 849 | 1043 | 1356 | 586 |
| reference_started | idle.iref_ua (uA) | at least 10 | 50.9 | 57.6 | 32.7 | 43.3 |
| cg_stress_relief (stretch) | stress.vdg_ratio | at most 0.999 | 0.83 | 0.80 | 0.85 | 0.84 |
| imd3, model_p1db_agreement, imd3_at_p1db (stretch) | model bench | | not built | | | |

Figures in bold miss their limit and are listed in signoff/pending. Rows bound at tt alone have
no other corners. The stretch row imd3_at_p1db is not measured because
the envelope model is not built yet; stretch rows gate nothing, so it is not a pending row.

Other figures at tt from the same run: S11 -12.3 dB, S22 -2.0 dB at 1.95 GHz, common-gate
gate-to-drain ratio 0.13 (driver) and 0.14 (power stage), power-stage gate ripple 2.8 mV per volt
of rail at 10 MHz, drain minimum 0.75 V and lowest lv drain-source voltage 0.12 V at P1dB, step
offsets -3.26 and +2.74 dB around P1dB.

## Ports

| pin | function |
| --- | --- |
| rf_in | RF input, 50 ohm source |
| rf_out | RF output, 50 ohm load |
| vdd | bias rail, reference and mirrors (0.3 mA at tt) |
| vdd_drv | driver drain rail through Ld (3.2 mA at tt) |
| vdd_pa | power-stage drain rail through Lp (5.1 mA quiescent at tt) |
| vss | ground and substrate |

All three supply pins join the one 2.0 V rail in use. They are separate so that each branch can be
measured and routed apart.

## Use

Two commands set up a fresh machine and run the work:

    make tt      # sparams and compression at tt; prints gain, P1dB and PAE
    make test    # pytest on the measurement package, then signoff run signoff/bitkeel.toml

`make supply` runs the supply bench at tt, and `make corners` runs sparams and compression at every
corner. `make layout`, `make pex` and `make model` are not built yet and exit with an error. CI runs
`.ci/run`, which makes the virtual environment (numpy, scipy, scikit-rf, pytest) in the clone,
prints signoff/pending and runs `make test`.

The project needs the `signoff` tool on the PATH, besides ngspice 45 and the IHP SG13G2 kit under
$PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. While signoff/pending
holds rows the run ends SIGNOFF OPEN.

## Run time

A whole `.ci/run` in a fresh clone with an empty HOME (pytest, then `signoff run` with the planted
start-up fault) took 2 min 34 s of wall time and 13.7 CPU-minutes on the schematic (808 s user and
13 s system, measured with `time` on an 8-core machine), against the budget of 110 CPU-minutes. CPU per bench at tt, one sample, from
separate `signoff sim` runs with /usr/bin/time:

| bench | CPU at tt |
| --- | --- |
| sparams | 2.5 s |
| compression | 65 s |
| supply | 2.2 s |
| idle | 4.0 s |
| stress | 103 s |

## Measurement

`python -m bitkeel.measure` has the subcommands sparams, compression, imd3, supply, idle and
stress. Each prints figures as `name = number` and exits non-zero on a missing, garbled or
truncated record, on a record that ends short of its stop time, or on an incomplete window.

## Documents

doc/design_review.rst holds the review of the architecture with the test that covers each finding.
doc/design_notes.rst records each design failure met, with its cause and fix.
