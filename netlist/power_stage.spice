.subckt power_stage in out cg vss
xcs mid in vss vss sg13_lv_nmos w=400u l=0.13u ng=80  $ 5 mA quiescent at 12.5 uA/um, low density flattens the class-AB gain
xcg out cg mid vss sg13_hv_nmos w=1600u l=0.45u ng=160  $ 3.125 uA/um, low density keeps the vgs rise at the current peak small
xcmid mid vss cap_cmim w=25.8u l=25.8u               $ 1 pF takes the charge that the cg channel couples in from the drain, so the lv crest stays under 1.3 V
.ends power_stage
