.subckt driver_stage in out cg source vss
xcs mid in source vss sg13_lv_nmos w=5u l=0.2u ng=1 m=24   $ 3 mA at 25 uA/um, long channel keeps ro under the gate feedback
xcg out cg mid vss sg13_hv_nmos w=10u l=0.45u ng=1 m=96    $ 3.125 uA/um, the cg replica density, so both sources sit at one level
.ends driver_stage
