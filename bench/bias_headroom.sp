bitkeel bias headroom by device probes
.include netlist/bitkeel.spice

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 0 0 bitkeel
vvdd vdd 0 dc {vdd}
vvdd_drv vdd_drv 0 dc {vdd}
vvdd_pa vdd_pa 0 dc {vdd}
rsource rf_in 0 50
rload rf_out 0 50

.control
op

* saturation margin of every current source and replica device
let xp10_vdsat = @n.xdut.xcore.xref.xp10.nsg13_hv_pmos[vdss]
let xp10_spare = @n.xdut.xcore.xref.xp10.nsg13_hv_pmos[vds] - xp10_vdsat
let xp6_spare = @n.xdut.xcore.xref.xp6.nsg13_hv_pmos[vds] - @n.xdut.xcore.xref.xp6.nsg13_hv_pmos[vdss]
let xp7_spare = @n.xdut.xcore.xref.xp7.nsg13_hv_pmos[vds] - @n.xdut.xcore.xref.xp7.nsg13_hv_pmos[vdss]
let xp8_spare = @n.xdut.xcore.xref.xp8.nsg13_hv_pmos[vds] - @n.xdut.xcore.xref.xp8.nsg13_hv_pmos[vdss]
let xp9_spare = @n.xdut.xcore.xref.xp9.nsg13_hv_pmos[vds] - @n.xdut.xcore.xref.xp9.nsg13_hv_pmos[vdss]
let xm3_spare = @n.xdut.xcore.xmirror.xm3.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmirror.xm3.nsg13_hv_nmos[vdss]
let xm5_spare = @n.xdut.xcore.xmirror.xm5.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmirror.xm5.nsg13_hv_nmos[vdss]
let xm9_spare = @n.xdut.xcore.xmirror.xm9.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmirror.xm9.nsg13_hv_nmos[vdss]
let xm7_spare = @n.xdut.xcore.xmirror.xm7.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmirror.xm7.nsg13_hv_nmos[vdss]
let xm10_spare = @n.xdut.xcore.xmirror.xm10.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmirror.xm10.nsg13_hv_nmos[vdss]
echo "xp10_vdsat_v = $&xp10_vdsat"
echo "xp10_spare_v = $&xp10_spare"
echo "xp6_spare_v = $&xp6_spare"
echo "xp7_spare_v = $&xp7_spare"
echo "xp8_spare_v = $&xp8_spare"
echo "xp9_spare_v = $&xp9_spare"
echo "xm3_spare_v = $&xm3_spare"
echo "xm5_spare_v = $&xm5_spare"
echo "xm9_spare_v = $&xm9_spare"
echo "xm7_spare_v = $&xm7_spare"
echo "xm10_spare_v = $&xm10_spare"

* cg_bias generator headroom
let loop_headroom = v(vdd) - v(xdut.xcore.xmirror.cg_loop)
let follower_current = @n.xdut.xcore.xmirror.xm6.nsg13_hv_pmos[ids]
echo "loop_headroom_v = $&loop_headroom"
echo "follower_ua = $&follower_current"

* levels
let cg_bias = v(xdut.xcore.cg_bias)
let pa_mid = v(xdut.xcore.xpa.mid)
let pa_replica_drain = v(xdut.xcore.xmirror.pa_drain)
let drv_mid = v(xdut.xcore.xdrv.mid)
let drv_replica_drain = v(xdut.xcore.xmirror.drv_drain)
echo "cg_bias_v = $&cg_bias"
echo "pa_mid_v = $&pa_mid"
echo "pa_replica_drain_v = $&pa_replica_drain"
echo "drv_mid_v = $&drv_mid"
echo "drv_replica_drain_v = $&drv_replica_drain"
.endc
.end
