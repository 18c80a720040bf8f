.subckt driver_stage in out cg vss
xcs mid in vss vss sg13_lv_nmos w=120u l=0.2u ng=24   $ 3 mA at 25 uA/um, long channel keeps ro under the gate feedback
xcg out cg mid vss sg13_hv_nmos w=960u l=0.45u ng=96  $ 3.125 uA/um, the cg replica density, so both sources sit at one level
.ends driver_stage
