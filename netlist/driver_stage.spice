.subckt driver_stage in out cg source vss
* areas and perimeters of the average drawn finger, whose outer source diffusions meet a tap
* column every few fingers
xcs mid in source vss sg13_lv_nmos w=5u l=0.2u ng=1 m=24 as=1.7p ad=0.95p ps=10.68u pd=5.38u      $ 3 mA at 25 uA/um, long channel keeps ro under the gate feedback
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=96 as=2.65p ad=1.9p ps=15.53u pd=10.38u      $ 3.125 uA/um, the cg replica density, so both sources sit at one level
.ends driver_stage
