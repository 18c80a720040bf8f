.subckt power_stage in out cg source vss
* areas and perimeters of one drawn finger, whose diffusions are shared with its neighbours
xcs mid in source vss sg13_lv_nmos w=5u l=0.13u ng=1 m=80 as=0.97p ad=0.97p ps=5.5u pd=5.5u     $ 6.5 mA quiescent at 16 uA/um, dense enough that the class-AB gain expands little before it compresses
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=120 as=1.93p ad=1.93p ps=10.6u pd=10.6u     $ 4.2 uA/um, narrow enough that little channel charge and capacitance sit on the middle node
.ends power_stage
