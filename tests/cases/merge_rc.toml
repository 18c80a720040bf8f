# merge_rc: the whole amplifier at typical on one netlist of the drawn core, Magic's whole rc
# extraction (form = "rc") or the merged capacitance-only one with each stage path's extracted
# resistance in series (form = "merged"), for tests/test_merge_rc.py.

name = "merge_rc-$form"
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a comparison of two netlists of one layout, with no logic or timing arcs"

[vars]
form = "rc"
parasitics = "rc"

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
name = "iref"
figure = "bias_point.iref_ua"
min = 10
unit = "uA"

[[spec]]
name = "iq_pa"
figure = "bias_point.iq_pa_ma"
min = 1
unit = "mA"

[[spec]]
name = "iq_drv"
figure = "bias_point.iq_drv_ma"
min = 1
unit = "mA"

[[spec]]
name = "iq_bias"
figure = "bias_point.iq_bias_ma"
min = 0.1
unit = "mA"

[spice]
options = "method=gear reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "core"
schematic = "netlist/core.spice"
layout = "build/layout/core.gds"
parasitics = "$parasitics"
extracted = "build/extracted/core_$form.spice"

[[bench]]
name = "sparams"
deck = "bench/sparams.sp"
post = "python3 -m bitkeel.measure sparams $SIGNOFF_DIR/point.s2p $SIGNOFF_DIR/sweep.s2p --ground bond200p=$SIGNOFF_DIR/sweep_bond200p.s2p --ground bond300p=$SIGNOFF_DIR/sweep_bond300p.s2p"

[[bench]]
name = "bias_point"
deck = "bench/bias_point.sp"
post = "python3 -m bitkeel.measure bias_point $SIGNOFF_DIR/bias_point.raw"
