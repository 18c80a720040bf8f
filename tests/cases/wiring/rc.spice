* core, a small rc extraction with known path resistances
.subckt core drv_in drv_out pa_in pa_out vss vss_drv vss_pa
X1 xpa_mid__t1 pa_in__t1 vss_pa__t1 vss__t1 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.13u pre_layout=0
X2 vss_pa__t2 pa_in__t2 xpa_mid__t1 vss__t2 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.13u pre_layout=0
X3 pa_out__t1 cg_pa__t1 xpa_mid__t2 vss__t3 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X4 xpa_mid__t2 cg_pa__t2 pa_out__t2 vss__t4 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X5 cg_pa__t3 xfeedback_damp_pa__t1 cap_cmim l=58u w=58u
X6 cg_pa__t4 xfeedback_damp_pa__t2 cap_cmim l=58u w=58u
X7 xfeedback_damp_pa__t3 vss_pa__t3 vss__t5 rppd l=0.5u w=100u postsim=1
X8 xdrv_mid__t1 drv_in__t1 vss_drv__t1 vss__t6 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.2u pre_layout=0
X9 drv_out__t1 cg_drv__t1 xdrv_mid__t2 vss__t7 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X10 cg_drv__t2 xfeedback_damp_drv__t1 cap_cmim l=41u w=41u
X11 xfeedback_damp_drv__t1 vss_drv__t2 vss__t8 rppd l=1u w=50u postsim=1
X12 vss__t9 vss__t9 vss__t9 vss__t9 sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X13 xref_core__t1 xref_ngate__t1 xref_rsrc__t1 vss__t10 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X14 xref_rsrc__t2 xref_ngate__t2 xref_core__t2 vss__t10 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X15 xref_rsrc__t3 xref_rsplit__t1 vss__t10 rppd l=4.6u w=1u postsim=1
X16 xref_rsplit__t2 vss__t11 vss__t10 rsil l=87.5u w=0.5u postsim=1
X17 xref_ngate__t3 xref_ngate__t3 vss__t12 vss__t10 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X18 xmirror_drv_drain__t1 xmirror_drv_gate__t1 vss__t13 vss__t13 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.2u pre_layout=0
X19 vss__t14 xmirror_pa_gate__t1 xmirror_pa_drain__t1 vss__t13 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
Rr3 vss__t13 vss__n3 4
Rr4 vss__n3 vss 7
Rr5 vss__t14 vss__n3 1
Rs1 vss_pa__t1 vss_pa__n1 0.2
Rs2 vss_pa__t2 vss_pa__n1 0.2
Rs3 vss_pa__t1 vss_pa__t2 0.2
Rs4 vss_pa__n1 vss_pa 0.1
Rm1 xpa_mid__t1 xpa_mid__n1 1
Rm2 xpa_mid__n1 xpa_mid__t2 2
Rm3 xpa_mid__t1 xpa_mid__n2 2
Rm4 xpa_mid__n2 xpa_mid__t2 1
Rm5 xpa_mid__n1 xpa_mid__n2 1
Rd1 pa_out__t1 pa_out 0.6
Rd2 pa_out__t2 pa_out 0.3
Rg1 cg_pa__t1 cg_pa__n1 2
Rg2 cg_pa__t2 cg_pa__n1 2
Rg3 cg_pa__n1 cg_pa__t3 1
Rg4 cg_pa__n1 cg_pa__t4 1
Rp1 xfeedback_damp_pa__t1 xfeedback_damp_pa__t3 0.5
Rp2 xfeedback_damp_pa__t2 xfeedback_damp_pa__t3 0.5
Rr1 vss_pa__t3 vss_pa__n1 0.3
Rv1 vss_drv__t1 vss_drv 0.7
Rv2 vss_drv__t2 vss_drv__t1 0.5
Rn1 xdrv_mid__t1 xdrv_mid__t2 0.9
Ro1 drv_out__t1 drv_out 0.8
Ro2 drv_out__t1 drv_out 0.8
Rq1 cg_drv__t1 cg_drv__t2 3
Rb1 vss__t1 vss__n1 0.1
Rb2 vss__t2 vss__n1 0.2
Rb3 vss__t3 vss__n1 0.3
Rb4 vss__t4 vss__n1 0.1
Rb5 vss__n1 vss 0.05
Rb6 vss__t6 vss 0.3
Rb7 vss__t7 vss 0.3
Ri1 pa_in__t1 pa_in__n1 1
Ri2 pa_in__t2 pa_in__n1 1
Ri3 pa_in__n1 pa_in 0.5
Ri4 drv_in__t1 drv_in 2
Ra1 xref_rsrc__t1 xref_rsrc__n1 4
Ra2 xref_rsrc__t2 xref_rsrc__n1 4
Ra3 xref_rsrc__n1 xref_rsrc__t3 9.5
Ra4 xref_rsplit__t1 xref_rsplit__t2 35
Ra5 vss__t11 vss__n2 24
Ra6 vss__n2 vss__t12 6
Ra7 vss__n2 vss 0.5
Ra8 vss__t10 vss 0.2
Rfloat0 net_1_2 0 1e15
C0 pa_out__t1 vss__t3 1e-15
C1 cg_pa__n1 vss 2e-15
.ends core
