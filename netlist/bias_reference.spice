.subckt bias_reference vdd vss iout_drv iout_pa iout_cg

* beta multiplier
xp1 pgate_source pgate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=24    $ 0.2 uA/um keeps xp10 saturated at 0.15 V
xp1c pgate pcascode pgate_source vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=2  $ narrow cascode, small drain cap
xn4 pgate ncascode core vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4      $ holds xn2 drain low while off
xn2 core ngate rsrc vss sg13_lv_nmos w=4u l=1u ng=1 m=4             $ four units, k = 4
xr rsrc rsplit vss rppd w=1u l=4.6u                              $ 1.2 kohm, half of the 2.45 kohm that sets 56 uA
xrsil rsplit vss vss rsil w=0.5u l=87.5u                         $ the other half in rsil, whose +3100 ppm/K holds the current up when cold
xp2 ngate_source pgate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=24     $ 1:1 with xp1
xp2c ngate pcascode ngate_source vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=2  $ matches xp1c
xn1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1              $ unit device, long for matching and ro

* nmos cascode bias
xp4 ncascode pgate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=12         $ 25 uA, its 0.4 V at ss_cold needs no accuracy
xn3 ncascode ncascode nstack vss sg13_hv_nmos w=10u l=0.45u ng=1 m=2 $ density of xn4
xn7 nstack nstack vss vss sg13_lv_nmos w=2u l=1u ng=1            $ half unit, puts core at the ngate level

* pmos cascode bias
xp3 pdiode pdiode vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1          $ density of the cascodes at 25 uA
xr2 pdiode pcascode vss rppd w=0.5u l=28.8u                         $ 15 kohm, leaves 0.2 V across the copies, rppd so that the drop does not grow at ss_cold
xn5 pcascode ncascode bias_sink vss sg13_hv_nmos w=10u l=0.45u ng=1 m=2  $ density of xn4
xn6 bias_sink ngate vss vss sg13_lv_nmos w=2u l=1u ng=1          $ half unit, 25 uA

* start-up
xs1 start vss vdd vdd sg13_hv_pmos w=1u l=20u ng=1               $ weak pull-up, 1 to 4 uA
xs2 start ncascode start_sink vss sg13_hv_nmos w=2u l=0.45u ng=1 $ shields xs4 from the rail
xs4 start_sink ngate vss vss sg13_lv_nmos w=1u l=1u ng=1         $ quarter unit outruns xs1 once started
xs3 pgate start vss vss sg13_hv_nmos w=2u l=1u ng=1              $ pulls pgate down while start is high
xs5 pcascode start vss vss sg13_hv_nmos w=2u l=1u ng=1           $ opens the cascodes, which sit off while unbiased
xs6 pfilter start vss vss sg13_hv_nmos w=4u l=1u ng=1            $ pulls the 20 pF output filter down with pgate, so it cannot hold the core back

* outputs
xp6 drv_source pfilter vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=120       $ 5:1 with xp1, 280 uA for the two-finger driver replica
xp7 iout_drv pcascode drv_source vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=10  $ cascode for supply rejection, density of xp1c
xp8 pa_source pa_pfilter vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=144      $ 36:7 with xp12, 336 uA for the four-finger power replica, 6.5 mA in the stage for IMD3
xp9 iout_pa pcascode pa_source vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=16  $ cascode for supply rejection, wide so that xp8 keeps its drain room at ss_cold
xp10 iout_cg pfilter vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=24         $ 1:1 with xp1, drives the replica drain near 1 V, so it stays saturated at 1.8 V

* power-stage current, scaled by rhigh over rppd
* xn8 and xn9 copy the reference current times rhigh over rppd, whose fall with temperature
* (-2500 ppm/K) and at the low-resistance corners cancels the beta multiplier's rise there.
xp11 pa_feed_source pfilter vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=24      $ 1:1 with xp1
xp11c pa_feed pcascode pa_feed_source vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=2  $ density of xp1c
xn8 pa_feed pa_feed pa_ra vss sg13_hv_nmos w=10u l=1u ng=1 m=12      $ weak inversion, so the 0.45 V across xra is ten times its 1/gm
xra pa_ra vss vss rhigh w=2u l=13.2u                                 $ 9 kohm, wide for matching
xn9 pa_pgate pa_feed pa_rb vss sg13_hv_nmos w=10u l=1u ng=1 m=12      $ matches xn8, hv because its drain sits near the rail
xrb pa_rb vss vss rppd w=2u l=61.5u                                  $ 8 kohm, the same drop as xra at tt
xc8 pa_feed vss cap_cmim w=57.5u l=57.5u                            $ 5 pF holds pa_feed against the rail's ripple that the feed and the wiring couple in at 1 to 10 MHz, small enough for the start-up budget at ss_cold
xp12 pa_pgate_source pa_pgate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=28      $ 7:36 with xp8, even for the common-centroid halves
xp12c pa_pgate pcascode pa_pgate_source vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=2  $ density of xp1c
xr5 pa_pgate pa_pfilter vss rhigh w=1u l=4u                          $ 5.4 kohm, with xc7a, xc7b and xp8's gate filters the rail's displacement current at pa_pgate
xc7a pa_pfilter vdd cap_cmim w=57.5u l=57.5u                         $ 10 pF in two, outweighs pa_pfilter's wiring cap to vss so vsg holds at 1 to 10 MHz
xc7b pa_pfilter vdd cap_cmim w=57.5u l=57.5u                         $ second half

* gate filters
xc1 pgate vdd cap_cmim w=30u l=30u                               $ 1.35 pF, vdd on the bottom plate as a screen
xr3 pgate pfilter vss rhigh w=1u l=0.96u                         $ 1.5 kohm, no dc current, 60 ns with the filter for start-up
xc4a pfilter vdd cap_cmim w=57.5u l=57.5u                        $ 40 pF in all, outweighs the gate net's wiring cap to vss so vsg holds at 2 to 10 MHz
xc4b pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth, the kit allows 5625 um2 in one mim
xc4c pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc4d pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc4e pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc4f pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc4g pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc4h pfilter vdd cap_cmim w=57.5u l=57.5u                        $ one eighth
xc2 pcascode vdd cap_cmim w=36u l=36u                            $ 2 pF
xc3 ngate vss cap_cmim w=30u l=30u                               $ 1.35 pF

.ends bias_reference
