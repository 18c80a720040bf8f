.subckt bias_mirror vdd vss iin_drv iin_pa iin_cg cs_drv cs_pa cg_bias

* driver replica
xm1 iin_drv iin_drv vss vss sg13_lv_nmos w=2.3u l=0.2u ng=1     $ 60:1, 2.3u offsets the narrow-width shift against 5u cs fingers
xr1 iin_drv cs_drv vss rhigh w=1u l=3.25u                     $ 5 kohm isolates the replica from rf
xc1 iin_drv vss cap_cmim w=36u l=36u                          $ 2 pF

* power replica
xm2 iin_pa iin_pa vss vss sg13_lv_nmos w=4.6u l=0.13u ng=1     $ 87:1 to the 400u power cs, 12.5 uA/um
xr2 iin_pa cs_pa vss rhigh w=1u l=1.9u                        $ 3 kohm isolates the replica from rf
xc2 iin_pa vss cap_cmim w=36u l=36u                           $ 2 pF

* cascode replica
xm3 iin_cg iin_cg cg_source vss sg13_hv_nmos w=8u l=0.45u ng=1 $ 6.25 uA/um like the cg devices
xm4 cg_source cg_source vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 $ half the power cs density of xm2 lifts the cg source near 0.7 V, room for the lv drain dip at p1db
xr3 iin_cg cg_bias vss rhigh w=1u l=0.96u                     $ joins the replica top to cg_bias, carries no dc
xc3 cg_bias vss cap_cmim w=36u l=36u                          $ 2 pF

.ends bias_mirror
