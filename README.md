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

The core (netlist/core.spice) is the drawn cell. It holds the beta-multiplier reference (its
resistor an rppd half in series with an rsil half), the cg_bias generator, the cascoded replicas that set both stage currents, both feedback networks and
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

| row | figure | limit | source | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain | sparams.gain_db (dB) | at least 14 | extracted | 21.73 | 19.63 | 20.92 | 23.63 |
| | | | schematic | 19.87 | 17.95 | 19.09 | 21.55 |
| gain_mismatch | sparams.gain_db, worst of 20 (dB) | at least 14 | extracted | 19.86 | | | |
| | | | schematic | 19.16 | | | |
| stability | sparams.mu_min | above 1 | extracted | 1.216 | 1.207 | 1.208 | 1.154 |
| | | | schematic | 1.226 | 1.207 | 1.208 | 1.249 |
| p1db_typical, p1db | compression.p1db_dbm (dBm) | at least 8 | extracted | 9.55 | 8.56 | 10.53 | 10.22 |
| | | | schematic | 9.64 | 8.57 | 10.71 | 10.42 |
| pae | compression.pae_pct (%) | at least 12 | extracted | 22.4 | 21.2 | 29.5 | 22.7 |
| | | | schematic | 22.0 | 20.6 | 29.3 | 22.6 |
| lv_vds_peak | compression.lv_vds_peak_v (V) | at most 1.3 | extracted | 1.12 | 1.11 | 1.24 | 1.12 |
| | | | schematic | 1.13 | 1.11 | 1.26 | 1.14 |
| hv_vds_peak | compression.hv_vds_peak_v (V) | at most 3.3 | extracted | 1.86 | 1.61 | 1.74 | 2.10 |
| | | | schematic | 1.87 | 1.62 | 1.75 | 2.12 |
| bias_settling | compression.settle_ns (ns) | at most 60 | extracted | 5.6 | 5.6 | 6.0 | 5.5 |
| | | | schematic | 5.6 | 5.6 | 5.9 | 5.6 |
| supply_sensitivity | supply.iq_sensitivity (%/%) | at most 0.3 | extracted | 0.165 | 0.161 | 0.211 | 0.195 |
| | | | schematic | 0.184 | 0.179 | 0.234 | 0.187 |
| quiescent_power | idle.pq_mw (mW) | at most 40 | extracted | 19.2 | | | |
| | | | schematic | 19.2 | | | |
| quiescent_power_mismatch | idle.pq_mw, worst of 20 (mW) | at most 40 | extracted | 20.9 | | | |
| | | | schematic | 20.4 | | | |
| startup | idle.startup_ns (ns) | at most 2000 | extracted | 902 | 1284 | 1477 | 600 |
| | | | schematic | 897 | 1286 | 1389 | 584 |
| reference_started | idle.iref_ua (uA) | at least 10 | extracted | 55.5 | 53.2 | 41.2 | 57.6 |
| imd3 | model.imd3_dbc (dBc) | at most -25 | model on extracted | -27.36 | -26.77 | -27.70 | -28.29 |
| | | | model on schematic | -27.38 | -27.06 | -26.70 | -28.06 |
| model_p1db_agreement | model.p1db_error_db (dB) | -0.5 to 0.5 | model on extracted | -0.070 | -0.055 | | |
| imd3_at_p1db (stretch) | model.imd3_p1db_dbc (dBc) | at most -25 | model on extracted | -14.64 | -15.40 | -10.64 | -16.21 |
| cg_stress_relief (stretch) | stress.vdg_ratio | at most 0.999 | extracted | 0.935 | 0.906 | 0.925 | 0.940 |
| | | | schematic | 0.920 | 0.892 | 0.918 | 0.923 |
| core_startup (core alone) | core_idle.startup_ns (ns) | at most 2000 | extracted | 901 | | 1477 | 598 |

Rows bound at tt alone have no other corners, and core_startup runs at the core's own corners (tt,
ss_cold and ff_cold) in `signoff run signoff/core.toml`, which ends SIGNOFF PASS with zero DRC
errors and an LVS match. The model's P1dB is compared with the transistors at tt and ss_hot, as the
specification asks. The model rows on the schematic are from `signoff sim signoff/bitkeel.toml
model --corner CORNER --schematic`. At ss_cold on the schematic the two tones cannot reach P1dB of
total output through the model's held output, so imd3_at_p1db is not measured there. The stretch
rows gate nothing.

Other figures at tt on the extracted core: S11 -12.3 dB and S22 -2.0 dB at 1.95 GHz, in-band
(1.7 to 2.2 GHz) mu of at least 1.216, common-gate gate-to-drain ratio 0.11 (driver) and 0.08
(power stage) at the carrier, power-stage gate ripple 3.1 mV per volt of rail at 10 MHz, lowest lv
drain-source voltage 0.11 V at P1dB, and mirror ratios 98.1 and 59.8 against 100 and 60. The core
covers 214 669 um2 (about 1015 um by 212 um). doc/core_layout.png is drawn from the GDS by
layout/plot.py. doc/datasheet.rst gives every figure with its corner, source and run, and the
plots.

### Ground return

Every shunt element of the matching returns through vss, so the sparams bench repeats its sweep
with a coil between the amplifier's vss and the ground of the ports and supplies. On the extracted
core, mu stays above 1 with 20 pH at every corner (1.10 at tt, 1.18 at ss_hot, 1.12 at ss_cold,
1.02 at ff_cold). With 40 pH it reads 0.995 at tt, 1.09 at ss_hot, 1.02 at ss_cold and 0.90 at
ff_cold. These figures are from `signoff sim signoff/bitkeel.toml sparams --corner CORNER --at
lreturn=20p` (and 40p, 60p), run once outside CI. The bench itself prints mu with 0.1 nH (0.68 at
tt, 0.53 at ff_cold) and 0.2 nH (0.27 at tt). The return to the ports' ground must therefore stay
under 20 pH, which is short of the 0.2 nH that the design aims at and is listed in
signoff/pending. The narrower power-stage common-gate device that brought IMD3 within its limit
raised the extracted gain by about 1.4 dB and cut this tolerance from 40 pH (see the design notes).

### Crossings

`make crossings` runs sparams, compression, supply and idle once at the crossings of the
specification's ranges that the locked corners leave out, outside CI, and writes doc/crossings.rst.
On the extracted core P1dB misses 8 dBm at the hot crossings (fast at 1.8 and 2.2 V, typical at
1.8 V, slow with low-resistance passives), and the lv drain-source voltage passes 1.3 V on the last
overdrive step, 3 dB above P1dB, at slow and cold at 2.2 V (1.37 V). The model bench, run once at
every crossing, reads IMD3 of -24.75 dBc at fast and cold with high-resistance passives, which
misses -25 dBc, and -27.1 to -30.3 dBc elsewhere except -25.05 at slow, 2.2 V, -40 C. These cases are listed in
signoff/pending with their figures, and the design notes record three attempts at the hot P1dB.

## Ports

| pin | function |
| --- | --- |
| rf_in | RF input, 50 ohm source |
| rf_out | RF output, 50 ohm load |
| vdd | bias rail, reference, cg_bias generator and replicas (0.84 mA at tt) |
| vdd_drv | driver drain rail through Ld (3.3 mA at tt) |
| vdd_pa | power-stage drain rail through Lp (5.4 mA quiescent at tt) |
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
corner, and `make crossings` runs the crossings. `make osdi` compiles the envelope model with
OpenVAF into build/model/bitkeel_pa.osdi. `make model` runs the model bench at tt on the extracted
core and leaves its records in run/, so that `python -m bitkeel.measure imd3 run/twotone.raw`
prints IMD3 in dBc. `make twotone-transistor` then runs the extracted amplifier's own two-tone
transient at the model's level (about 3 minutes of CPU), and `make plots` redraws the datasheet's
plots from fresh runs. Both take CORNER=ss_hot (or another corner), and write to run/CORNER/ there.
CI runs `.ci/run`, which makes the virtual environment (numpy, scipy, scikit-rf, matplotlib,
pytest) in the clone, prints signoff/pending and runs `make test`.

The project needs the `signoff` tool on the PATH, besides ngspice, Magic, netgen, KLayout with its
Python module, OpenVAF, and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS. The rows
left in signoff/pending are the project's own cases (crossings, ground return, the feedback arms'
wiring), which no locked row judges, and CI prints them.

## Run time

A whole `.ci/run` in a fresh clone with an empty HOME (pytest, the layout and its extraction,
`signoff run` on both configurations with their planted faults) took 13 min 1 s of wall time and
60.6 CPU-minutes (3590 s user and 43 s system, measured with `time`) on an 8-core machine, against the budget of 110
CPU-minutes. CPU per bench at tt on the extracted core, one sample, from separate `signoff sim`
runs with /usr/bin/time (the model bench on the final core, the others on the core before the
change for IMD3, which has the same 46 merged transistors):

| bench | CPU at tt |
| --- | --- |
| sparams | 10 s |
| compression | 149 s |
| supply | 8 s |
| idle | 10 s |
| stress | 178 s |
| model | 144 s |
| core_idle (signoff/core.toml) | 10 s |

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
an ngspice run fails, aborts or ends short. The extracted amplifier's own two-tone transient at tt
reads IMD3 -27.23 dBc against the model's -27.36 dBc at the same input level, and
-26.52 against -26.77 dBc at ss_hot (`make twotone-transistor`, outside CI).

## Measurement

`python -m bitkeel.measure` has the subcommands sparams, compression, imd3, supply, idle and
stress. Each prints figures as `name = number`, and only after every input is read. It exits
non-zero on a missing, garbled or truncated record, on a record that ends short of its stop time,
on an incomplete window, on a sweep that does not span 0.1 to 10 GHz at 50 points a decade, and on a
two-tone record whose last two envelope periods disagree. imd3 takes a complex envelope (out_i and
out_q by default), or a passband vector demodulated at the carrier (`--carrier 1.95G --vector
vout`).

## Documents

doc/datasheet.rst is the datasheet, with every figure, its source and its run, and the plots drawn
by doc/plots.py. doc/design_review.rst holds the reviews of the architecture, of the first cut, of
the second cut and of the envelope model, with the test that covers each finding.
doc/design_notes.rst records each design failure met, with its cause and fix, and each attempt at a
case that still misses. doc/crossings.rst holds the crossings.
