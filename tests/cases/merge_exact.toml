# merge_exact: the whole amplifier at typical on one form of the extracted core, Magic's own
# fingers (form = "fingers") or the merged devices before the wiring goes in
# (form = "merged_unwired"), for tests/test_merge_exact.py.

name = "merge_exact-$form"
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a comparison of two netlists of one layout, with no logic or timing arcs"

[vars]
form = "fingers"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[spec]]
name = "gain"
figure = "sparams.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "stability"
figure = "sparams.mu_min"
min = 1.0

[[spec]]
name = "iq_pa"
figure = "idle.iq_pa_ma"
min = 1
unit = "mA"

[[spec]]
name = "iq_drv"
figure = "idle.iq_drv_ma"
min = 1
unit = "mA"

[spice]
options = "method=gear reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "core"
schematic = "netlist/core.spice"
layout = "build/layout/core.gds"
parasitics = "c"
extracted = "build/extracted/core_$form.spice"

[[bench]]
name = "sparams"
deck = "bench/sparams.sp"
post = "python3 -m bitkeel.measure sparams $SIGNOFF_DIR/point.s2p $SIGNOFF_DIR/sweep.s2p --ground bond200p=$SIGNOFF_DIR/sweep_bond200p.s2p --ground bond300p=$SIGNOFF_DIR/sweep_bond300p.s2p"

[[bench]]
name = "idle"
deck = "bench/idle.sp"
post = "python3 -m bitkeel.measure idle $SIGNOFF_DIR/idle.raw --tstop 3.5u --vdd $SIGNOFF_VDD"
