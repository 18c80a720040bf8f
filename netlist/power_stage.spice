.subckt power_stage in out cg source vss
* areas and perimeters of the average drawn finger, whose outer source diffusions meet a tap
* column every few fingers
xcs mid in source vss sg13_lv_nmos w=5u l=0.13u ng=1 m=80 as=1.325p ad=0.95p ps=8.03u pd=5.38u     $ 6.5 mA quiescent at 16 uA/um, dense enough that the class-AB gain expands little before it compresses
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=120 as=2.65p ad=1.9p ps=15.53u pd=10.38u     $ 4.2 uA/um, narrow enough that little channel charge and capacitance sit on the middle node
.ends power_stage
