bitkeel s-parameters at 1.95 GHz and from 0.1 to 10 GHz
.include netlist/bitkeel.spice
.csparam Rbase=50
.param lpin=1f lcommon=1f

xdut rf_in rf_out vdd vdd_drv vdd_pa vss vss_drv vss_pa bitkeel
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}

* bond wires on the three ground pins, vss between the stage grounds at 100 um pitch (k of 0.35
* between neighbours, 0.21 across 200 um), then the package's common return to the ports'
* ground; a femtohenry stands for a short, since K needs inductors
lvss_drv vss_drv common {lpin}
lvss vss common {lpin}
lvss_pa vss_pa common {lpin}
kdrv lvss_drv lvss 0.35
kpa lvss lvss_pa 0.35
kstages lvss_drv lvss_pa 0.21
lcommon common 0 {lcommon}

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 portnum 2 z0 50

.include bench/reference_twin.inc

.control
save v(xdut.xcore.xref.rsrc) i(vrtwin) i(vvdd) i(vvdd_drv) i(vvdd_pa)
op
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let iref_ua = iref * 1e6
let idd_ma = -(i(vvdd) + i(vvdd_drv) + i(vvdd_pa)) * 1e3
echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"

save all
sp lin 1 1.95G 1.95G
wrs2p point.s2p
sp dec 50 0.1G 10G
wrs2p sweep.s2p

* gate-to-drain ratio of each cg device at the carrier and its harmonics
ac lin 3 1.95G 5.85G
write rf_nodes.raw
let ratio_drv = v(xdut.xcore.cg_drv) / v(xdut.drv_out)
let ratio_pa = v(xdut.xcore.cg_pa) / v(xdut.pa_out)
let k_drv = abs(ratio_drv)
let k_pa = abs(ratio_pa)
let k_drv_deg = 180 / pi * cph(ratio_drv)
let k_pa_deg = 180 / pi * cph(ratio_pa)
let ratio = k_drv[0]
let phase = k_drv_deg[0]
echo "cg_ratio_drv = $&ratio"
echo "cg_ratio_drv_deg = $&phase"
let ratio = k_pa[0]
let phase = k_pa_deg[0]
echo "cg_ratio_pa = $&ratio"
echo "cg_ratio_pa_deg = $&phase"
let ratio = k_drv[1]
let phase = k_drv_deg[1]
echo "cg_ratio_drv_2f0 = $&ratio"
echo "cg_ratio_drv_2f0_deg = $&phase"
let ratio = k_pa[1]
let phase = k_pa_deg[1]
echo "cg_ratio_pa_2f0 = $&ratio"
echo "cg_ratio_pa_2f0_deg = $&phase"
let ratio = k_drv[2]
let phase = k_drv_deg[2]
echo "cg_ratio_drv_3f0 = $&ratio"
echo "cg_ratio_drv_3f0_deg = $&phase"
let ratio = k_pa[2]
let phase = k_pa_deg[2]
echo "cg_ratio_pa_3f0 = $&ratio"
echo "cg_ratio_pa_3f0_deg = $&phase"

* the sweep again on 0.2 and 0.3 nH of bond wire a pin with 50 pH in common
alterparam lpin=0.2n
alterparam lcommon=50p
reset
sp dec 50 0.1G 10G
wrs2p sweep_bond200p.s2p
alterparam lpin=0.3n
reset
sp dec 50 0.1G 10G
wrs2p sweep_bond300p.s2p
.endc
.end
