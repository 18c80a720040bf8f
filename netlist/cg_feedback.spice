.subckt cg_feedback cg_bias cg_drv cg_pa vss

* driver cg gate
xrs_drv cg_bias cg_drv vss rppd w=1u l=19u     $ 5 kohm, far above the shunt arm at rf, 5 ns with the gate
xcs_drv cg_drv damp_drv cap_cmim w=29u l=29u   $ 1.26 pF sets k near 0.13
xrd_drv damp_drv vss vss rppd w=10u l=0.8u     $ 28 ohm damping keeps mu above 1 past the carrier

* power-stage cg gate
xrs_pa cg_bias cg_pa vss rppd w=1u l=19u       $ 5 kohm
xcs_pa cg_pa damp_pa cap_cmim w=58u l=58u      $ 5 pF sets k near 0.14, well below cgs + cgd of a bypass
xrd_pa damp_pa vss vss rppd w=20u l=0.6u       $ 11 ohm, small beside the 16 ohm shunt arm so k holds
.ends cg_feedback
