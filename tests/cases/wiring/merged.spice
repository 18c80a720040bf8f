* core, merged
.subckt core drv_in drv_out pa_in pa_out vss vss_drv vss_pa
X1 xpa.mid pa_in vss_pa vss sg13_lv_nmos w=5e-06 l=0.13u ng=1 m=2 ad=1.9e-12 as=1.9e-12 pd=1.038e-05 ps=1.038e-05 pre_layout=0
X3 pa_out cg_pa xpa.mid vss sg13_hv_nmos w=1e-05 l=0.45u ng=1 m=2 ad=1.9e-12 as=1.9e-12 pd=1.038e-05 ps=1.038e-05 pre_layout=0
X5 cg_pa xfeedback.damp_pa cap_cmim l=58u w=58u
X6 cg_pa xfeedback.damp_pa cap_cmim l=58u w=58u
X7 xfeedback.damp_pa vss_pa vss rppd l=0.5u w=100u
X8 xdrv.mid drv_in vss_drv vss sg13_lv_nmos w=5e-06 l=0.2u ng=1 m=1 ad=1.9e-12 as=1.9e-12 pd=1.038e-05 ps=1.038e-05 pre_layout=0
X9 drv_out cg_drv xdrv.mid vss sg13_hv_nmos w=1e-05 l=0.45u ng=1 m=1 ad=1.9e-12 as=1.9e-12 pd=1.038e-05 ps=1.038e-05 pre_layout=0
X10 cg_drv xfeedback.damp_drv cap_cmim l=41u w=41u
X11 xfeedback.damp_drv vss_drv vss rppd l=1u w=50u
X12 vss vss vss vss sg13_lv_nmos w=5e-06 l=0.13u ng=1 m=1 ad=1.9e-12 as=0 pd=1.038e-05 ps=0 pre_layout=0
X13 xref.core xref.ngate xref.rsrc vss sg13_lv_nmos w=4e-06 l=1u ng=1 m=2 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 pre_layout=0
X15 xref.rsrc xref.rsplit vss rppd l=4.6u w=1u
X16 xref.rsplit vss vss rsil l=87.5u w=0.5u
X17 xref.ngate xref.ngate vss vss sg13_lv_nmos w=4e-06 l=1u ng=1 m=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 pre_layout=0
X18 xmirror.drv_drain xmirror.drv_gate vss vss sg13_lv_nmos w=5e-06 l=0.2u ng=1 m=1 ad=9.5e-13 as=1.7e-12 pd=5.38e-06 ps=1.068e-05 pre_layout=0
X19 vss xmirror.pa_gate xmirror.pa_drain vss sg13_lv_nmos w=5e-06 l=0.13u ng=1 m=1 ad=9.5e-13 as=1.7e-12 pd=5.38e-06 ps=1.068e-05 pre_layout=0
C0 pa_out vss 1e-15
.ends core
