.subckt power_stage in out cg source vss
* areas and perimeters of one drawn finger, whose diffusions are shared with its neighbours
xcs mid in source vss sg13_lv_nmos w=5u l=0.13u ng=1 m=80 as=0.97p ad=0.97p ps=5.5u pd=5.5u     $ 5 mA quiescent at 12.5 uA/um, low density flattens the class-AB gain
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=120 as=1.93p ad=1.93p ps=10.6u pd=10.6u     $ 4.2 uA/um, narrow enough that little channel charge and capacitance sit on the middle node
xcmid mid source cap_cmim w=18.2u l=18.2u  $ 0.5 pF holds the lv crest under 1.3 V, no larger because its phase moves with the class-AB current
.ends power_stage
