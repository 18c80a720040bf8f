bitkeel s-parameters at 1.95 GHz and from 0.1 to 10 GHz
.include netlist/bitkeel.spice
.csparam Rbase=50

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 bitkeel
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}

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

* gate-to-drain ratio of each cg device
ac lin 1 1.95G 1.95G
let ratio_drv = v(xdut.xcore.cg_drv) / v(xdut.drv_out)
let ratio_pa = v(xdut.xcore.cg_pa) / v(xdut.pa_out)
let k_drv = abs(ratio_drv)
let k_pa = abs(ratio_pa)
let k_drv_deg = 180 / pi * cph(ratio_drv)
let k_pa_deg = 180 / pi * cph(ratio_pa)
echo "cg_ratio_drv = $&k_drv"
echo "cg_ratio_drv_deg = $&k_drv_deg"
echo "cg_ratio_pa = $&k_pa"
echo "cg_ratio_pa_deg = $&k_pa_deg"
.endc
.end
