# pre_layout: the schematic with its four rf devices in the extraction's device form
# (pre_layout=0), written by tests/test_pre_layout.py into build/pre_layout/, for the comparison
# with the merged netlist

include = "signoff/bitkeel.limits.toml"

[spice]
options = "method=gear reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "core"
schematic = "build/pre_layout/netlist/core.spice"

[[bench]]
name = "sparams"
deck = "bench/sparams.sp"
post = "python3 -m bitkeel.measure sparams $SIGNOFF_DIR/point.s2p $SIGNOFF_DIR/sweep.s2p --ground bond200p=$SIGNOFF_DIR/sweep_bond200p.s2p --ground bond300p=$SIGNOFF_DIR/sweep_bond300p.s2p"
