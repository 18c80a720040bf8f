.subckt cg_feedback cg_bias cg_drv cg_pa return_drv return_pa vss

* driver cg gate
xrs_drv cg_bias cg_drv vss rppd w=1u l=19u      $ 5 kohm, far above the shunt arm at rf, 13 ns with the arm
xcs_drv cg_drv damp_drv cap_cmim w=41u l=41u    $ 2.5 pF sets k near 0.13 against the 960u cg device
xrd_drv damp_drv return_drv vss rppd w=96u l=0.5u    $ 2.1 ohm in eight segments, so that with the drawn wiring the arm keeps its 3.5 ohm, a third of its reactance at 3f0

* power-stage cg gate
xrs_pa cg_bias cg_pa vss rppd w=1u l=19u        $ 5 kohm
xcs_pa1 cg_pa damp_pa cap_cmim w=58u l=58u      $ 10 pF in two sets k near 0.1, the most that cg_bias charges within the start-up budget at ss_cold
xcs_pa2 cg_pa damp_pa cap_cmim w=58u l=58u      $ second half, one mim may cover at most 5625 um2
xrd_pa damp_pa return_pa vss rppd w=312u l=0.5u $ 0.64 ohm in two rows, so that with the drawn wiring the arm keeps its 1.2 ohm under half its reactance at 3f0
.ends cg_feedback
