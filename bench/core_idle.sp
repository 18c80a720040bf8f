core start-up with coil drain loads after a 1 us rail ramp
.include netlist/core.spice
.include netlist/coil.spice

* the core sits one level down, as in the amplifier's benches, so that its block nets keep their
* schematic paths (xdut.xcore.xref.rsrc) on the schematic and on the merged extraction
.subckt core_level drv_in drv_out pa_in pa_out vdd vss
xcore drv_in drv_out pa_in pa_out vdd vss vss vss core
.ends core_level

xdut drv_in drv_out pa_in pa_out vdd 0 core_level
xld vdd_drv drv_out coil l=15.4n
xlp vdd_pa pa_out coil l=6.4n
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdd_drv vdd_drv 0 pwl(0 0 1u {vdd})
vvdd_pa vdd_pa 0 pwl(0 0 1u {vdd})

.include bench/reference_twin.inc

.control
save v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) i(vrtwin) v(xdut.xcore.xref.rsrc)
+ v(xdut.xcore.xref.core) v(xdut.xcore.xref.ngate) v(xdut.xcore.xref.nstack) v(xdut.xcore.xref.bias_sink)
+ v(xdut.xcore.xref.start_sink) v(xdut.xcore.xmirror.cg_source)
+ v(xdut.xcore.xmirror.drv_drain) v(xdut.xcore.xmirror.drv_gate)
+ v(xdut.xcore.xmirror.pa_drain) v(xdut.xcore.xmirror.pa_gate)
tran 1n 3.5u uic

let vrail = v(vdd)
let ipa = -i(vvdd_pa)
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let prail = -v(vdd) * (i(vvdd) + i(vvdd_drv) + i(vvdd_pa))

* lv devices of the bias blocks
let bias_lv_n2_ds = v(xdut.xcore.xref.core) - v(xdut.xcore.xref.rsrc)
let bias_lv_n2_gs = v(xdut.xcore.xref.ngate) - v(xdut.xcore.xref.rsrc)
let bias_lv_n2_gd = v(xdut.xcore.xref.ngate) - v(xdut.xcore.xref.core)
let bias_lv_n1 = v(xdut.xcore.xref.ngate)
let bias_lv_n7 = v(xdut.xcore.xref.nstack)
let bias_lv_n6_ds = v(xdut.xcore.xref.bias_sink)
let bias_lv_n6_gd = v(xdut.xcore.xref.ngate) - v(xdut.xcore.xref.bias_sink)
let bias_lv_s4_ds = v(xdut.xcore.xref.start_sink)
let bias_lv_s4_gd = v(xdut.xcore.xref.ngate) - v(xdut.xcore.xref.start_sink)
let bias_lv_m4 = v(xdut.xcore.xmirror.cg_source)
let bias_lv_m1_ds = v(xdut.xcore.xmirror.drv_drain)
let bias_lv_m1_gs = v(xdut.xcore.xmirror.drv_gate)
let bias_lv_m1_gd = v(xdut.xcore.xmirror.drv_gate) - v(xdut.xcore.xmirror.drv_drain)
let bias_lv_m2_ds = v(xdut.xcore.xmirror.pa_drain)
let bias_lv_m2_gs = v(xdut.xcore.xmirror.pa_gate)
let bias_lv_m2_gd = v(xdut.xcore.xmirror.pa_gate) - v(xdut.xcore.xmirror.pa_drain)
write core_idle.raw vrail ipa iref prail bias_lv_n2_ds bias_lv_n2_gs bias_lv_n2_gd bias_lv_n1 bias_lv_n7 bias_lv_n6_ds bias_lv_n6_gd bias_lv_s4_ds bias_lv_s4_gd bias_lv_m4 bias_lv_m1_ds bias_lv_m1_gs bias_lv_m1_gd bias_lv_m2_ds bias_lv_m2_gs bias_lv_m2_gd
.endc
.end
