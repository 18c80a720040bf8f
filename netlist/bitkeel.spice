.include coil.spice

.subckt bitkeel rf_in rf_out vdd vdd_drv vdd_pa vss vss_drv vss_pa
xcore drv_in drv_out pa_in pa_out vdd vss vss_drv vss_pa core

* input match
xrin rf_in vss_drv vss rppd w=10u l=0.95u   $ 31 ohm termination sets a broad input match
xlin rf_in vss_drv coil l=11.5n             $ tunes out the driver gate through cin
xcin rf_in drv_in cap_cmim w=27u l=27u      $ 1.09 pF

* driver load and high-pass t interstage
xld vdd_drv drv_out coil l=10n              $ resonates the driver drain with the 96 fingers of the cg device, their fringe included
xc1 drv_out inter cap_cmim w=32u l=32u      $ 1.54 pF
xlx inter vss_drv coil l=19.7n              $ holds the middle node at vss below rf, so rail ripple stops here
xrmid inter vss_drv vss rppd w=2u l=3.36u     $ 470 ohm holds the gain near 18.6 dB at tt, so the stages' returns on coupled bond wires stay stable at ss_cold, where the flat power-stage current keeps its gain, and damps the interstage
xc2 inter pa_in cap_cmim w=35.8u l=35.8u    $ 1.92 pF

* output match to a 52 ohm load line
xlp vdd_pa pa_out coil l=5.3n               $ resonates the drain of the 1200u cg device and the output network
xcs pa_out rf_out cap_cmim w=57.7u l=57.7u  $ 5 pF series arm, small to keep rail ripple current out of the load
xcp rf_out shunt cap_cmim w=12.8u l=12.8u   $ 0.25 pF shunt arm, with xcs lifts 50 ohm to the load line
xrcp shunt vss_pa vss rppd w=8u l=1u        $ 41 ohm, a sixth of the arm's reactance at f0, loads the output near 10 GHz where it is otherwise almost lossless
xrbleed rf_out vss_pa vss rppd w=1u l=1.65u $ 500 ohm keeps mu above 1 at low frequency and with 0.1 nH of ground return
.ends bitkeel
