.subckt power_stage in out cg source vss
xcs mid in source vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=2
.ends power_stage

.subckt driver_stage in out cg source vss
xcs mid in source vss sg13_lv_nmos w=5u l=0.2u ng=1 m=1
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.ends driver_stage

.subckt cg_feedback cg_drv cg_pa return_drv return_pa vss
xcs_drv cg_drv damp_drv cap_cmim w=41u l=41u
xrd_drv damp_drv return_drv vss rppd w=50u l=1u
xcs_pa1 cg_pa damp_pa cap_cmim w=58u l=58u
xcs_pa2 cg_pa damp_pa cap_cmim w=58u l=58u
xrd_pa damp_pa return_pa vss rppd w=100u l=0.5u
.ends cg_feedback

.subckt bias_reference vss
xn2 core ngate rsrc vss sg13_lv_nmos w=4u l=1u ng=1 m=2
xr rsrc rsplit vss rppd w=1u l=4.6u
xrsil rsplit vss vss rsil w=0.5u l=87.5u
xn1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends bias_reference

.subckt bias_mirror vss
xm1 drv_drain drv_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=1
xm2 pa_drain pa_gate vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends bias_mirror

.subckt core drv_in drv_out pa_in pa_out vss vss_drv vss_pa
xref vss bias_reference
xmirror vss bias_mirror
xfeedback cg_drv cg_pa vss_drv vss_pa vss cg_feedback
xdrv drv_in drv_out cg_drv vss_drv vss driver_stage
xpa pa_in pa_out cg_pa vss_pa vss power_stage
.ends core
