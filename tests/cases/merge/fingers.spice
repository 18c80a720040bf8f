* core, extracted by Magic
.subckt core pa_in pa_out vdd vss
X0 xpa_mid pa_in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=5u l=0.13u pre_layout=0
X1 vss pa_in xpa_mid vss sg13_lv_nmos ad=2.5p pd=12u as=1.9p ps=10.38u w=5u l=0.13u pre_layout=0
X2 xpa_mid pa_in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.13u pre_layout=0
X3 xpa_mid pa_in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=4u l=0.13u pre_layout=0
X4 xpa_mid pa_in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.2u pre_layout=0
X5 xref_mirror pa_in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.13u pre_layout=0
X6 pa_out vdd xpa_mid vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=20u l=0.45u ng=2 pre_layout=0
X7 xpa_mid vdd pa_out vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X8 xref_mirror vss cap_cmim l=10u w=10u
C0 xpa_mid vss 1e-15
.ends core
