.subckt bias_mirror vdd vss iin_drv iin_pa iin_cg cs_drv cs_pa cg_bias

* cg_bias generator
xm3 iin_cg cg_loop cg_source vss sg13_hv_nmos w=8u l=0.45u ng=1 m=2       $ 3.125 uA/um like the cg devices
xm4 cg_source cg_source vss vss sg13_lv_nmos w=2u l=0.13u ng=1         $ 28 uA/um puts the cg source near 0.62 V, which leaves the cg_bias loop closed at ss, 1.8 V with low-resistance passives
xm6 vss iin_cg cg_loop cg_loop sg13_hv_pmos w=10u l=0.5u ng=1 m=40        $ follower, wide so its low vsg leaves xm3 saturated
xr3 vdd cg_loop vss rppd w=1u l=20u                                    $ follower pull-up, 15 to 150 uA over the corners, charges cg_bias and both arms within the start-up budget
xc3 iin_cg vss cap_cmim w=36u l=36u                                    $ 2 pF dominant pole of the loop
xr4 cg_loop cg_bias vss rhigh w=1u l=3.3u                              $ 5 kohm, carries no dc, short enough that cg_bias and both arms settle within the start-up budget
xc4a cg_bias vss cap_cmim w=56.6u l=56.6u                              $ 10 pF in two, 3.2 MHz with xr4 takes the rail ripple the loop leaves
xc4b cg_bias vss cap_cmim w=56.6u l=56.6u                              $ second half, one mim may cover at most 5625 um2

* driver replica
xm5 iin_drv cg_bias drv_drain vss sg13_hv_nmos w=10u l=0.45u ng=1 m=12     $ cascode replica, 2/3 the driver cg density offsets its lower vds
xm1 drv_drain drv_gate vss vss sg13_lv_nmos w=5u l=0.2u ng=1 m=2          $ two fingers of the driver cs, 12:1, so one finger's offset counts half
xm7 drv_supply iin_drv drv_gate vss sg13_hv_nmos w=10u l=0.45u ng=1 m=80  $ follower, the replica drain sits above its gate, wide for a low vgs
xm12 vdd cg_bias drv_supply vss sg13_hv_nmos w=10u l=0.45u ng=1 m=10       $ follower supply, holds the replica gate low until cg_bias is up
xm8 drv_gate drv_gate vss vss sg13_lv_nmos w=0.85u l=0.2u ng=1         $ follower load, about 15 uA
xr1 drv_gate cs_drv vss rhigh w=1u l=3.25u                             $ 5 kohm isolates the replica from rf
xc1a iin_drv vss cap_cmim w=56.6u l=56.6u                              $ 10 pF in two, dominant pole of the loop
xc1b iin_drv vss cap_cmim w=56.6u l=56.6u                              $ second half
xc5 drv_gate vss cap_cmim w=50u l=50u                                  $ 3.8 pF shunts rf off the follower

* power replica
xm9 iin_pa cg_bias pa_drain vss sg13_hv_nmos w=10u l=0.45u ng=1 m=12       $ cascode replica, 2/3 the power cg density offsets its lower vds
xm2 pa_drain pa_gate vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4           $ four fingers of the power cs, 20:1, so one finger's offset counts a quarter
xm10 pa_supply iin_pa pa_gate vss sg13_hv_nmos w=10u l=0.45u ng=1 m=80    $ follower, the replica drain sits above its gate, wide for a low vgs
xm13 vdd cg_bias pa_supply vss sg13_hv_nmos w=10u l=0.45u ng=1 m=10        $ follower supply, holds the replica gate low until cg_bias is up
xm11 pa_gate pa_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ follower load, about 15 uA
xr2 pa_gate cs_pa vss rhigh w=1u l=1.9u                                $ 3 kohm isolates the replica from rf
xc2a iin_pa vss cap_cmim w=56.6u l=56.6u                               $ 10 pF in two, dominant pole of the loop
xc2b iin_pa vss cap_cmim w=56.6u l=56.6u                               $ second half
xc6 pa_gate vss cap_cmim w=50u l=50u                                   $ 3.8 pF shunts rf off the follower

.ends bias_mirror
