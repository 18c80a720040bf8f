.subckt driver_stage in out cg source vss
* areas and perimeters of one drawn finger, whose diffusions are shared with its neighbours
xcs mid in source vss sg13_lv_nmos w=5u l=0.2u ng=1 m=24 as=0.97p ad=0.97p ps=5.5u pd=5.5u      $ 3 mA at 25 uA/um, long channel keeps ro under the gate feedback
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=96 as=1.93p ad=1.93p ps=10.6u pd=10.6u      $ 3.125 uA/um, the cg replica density, so both sources sit at one level
.ends driver_stage
