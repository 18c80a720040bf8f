.subckt power_stage in out cg vss
xcs mid in vss vss sg13_lv_nmos w=400u l=0.13u ng=80  $ 5 mA quiescent at 12.5 uA/um, low density flattens the class-AB gain
xcg out cg mid vss sg13_hv_nmos w=1600u l=0.45u ng=160  $ vgs rises under 0.15 V from 5 mA to the 35 mA peak
.ends power_stage
