bitkeel s-parameters with the feedback arms' wiring inductance
.include netlist/coil.spice
.include build/extracted/bitkeel_arm_inductance.spice
.csparam Rbase=50
.param lpin=1f lcommon=1f

xdut rf_in rf_out vdd vdd_drv vdd_pa vss vss_drv vss_pa bitkeel_arm_inductance
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}

* bond wires as in bench/sparams.sp
lvss_drv vss_drv common {lpin}
lvss vss common {lpin}
lvss_pa vss_pa common {lpin}
kdrv lvss_drv lvss 0.35
kpa lvss lvss_pa 0.35
kstages lvss_drv lvss_pa 0.21
lcommon common 0 {lcommon}

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 portnum 2 z0 50

.control
op
sp lin 1 1.95G 1.95G
wrs2p point.s2p
sp dec 50 0.1G 10G
wrs2p sweep.s2p

* gate-to-drain ratio of each cg device at the carrier and its harmonics
ac lin 3 1.95G 5.85G
let ratio_drv = v(xdut.xcore.cg_drv) / v(xdut.drv_out)
let ratio_pa = v(xdut.xcore.cg_pa) / v(xdut.pa_out)
let k_drv = abs(ratio_drv)
let k_pa = abs(ratio_pa)
let k_drv_deg = 180 / pi * cph(ratio_drv)
let k_pa_deg = 180 / pi * cph(ratio_pa)
let value = k_pa[0]
echo "cg_ratio_pa = $&value"
let value = k_pa[2]
echo "cg_ratio_pa_3f0 = $&value"
let value = k_pa_deg[2]
echo "cg_ratio_pa_3f0_deg = $&value"
let value = k_drv[0]
echo "cg_ratio_drv = $&value"
let value = k_drv[2]
echo "cg_ratio_drv_3f0 = $&value"
let value = k_drv_deg[2]
echo "cg_ratio_drv_3f0_deg = $&value"

alterparam lpin=0.2n
alterparam lcommon=50p
reset
sp dec 50 0.1G 10G
wrs2p sweep_bond200p.s2p
.endc
.end
