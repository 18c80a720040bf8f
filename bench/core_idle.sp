core start-up with coil drain loads after a 1 us rail ramp
.include netlist/core.spice
.include netlist/coil.spice

xdut drv_in drv_out pa_in pa_out vdd 0 core
xld vdd_drv drv_out coil l=15.4n
xlp vdd_pa pa_out coil l=6.4n
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdd_drv vdd_drv 0 pwl(0 0 1u {vdd})
vvdd_pa vdd_pa 0 pwl(0 0 1u {vdd})

.include bench/reference_twin.inc

.control
save v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) i(vrtwin) v(xdut.xref.rsrc)
+ v(xdut.xref.core) v(xdut.xref.ngate) v(xdut.xref.nstack) v(xdut.xref.bias_sink)
+ v(xdut.xref.start_sink) v(xdut.iout_drv) v(xdut.iout_pa) v(xdut.xmirror.cg_source)
tran 1n 3.5u uic

let vrail = v(vdd)
let ipa = -i(vvdd_pa)
let iref = v(xdut.xref.rsrc) * abs(i(vrtwin))
let prail = -v(vdd) * (i(vvdd) + i(vvdd_drv) + i(vvdd_pa))

* lv devices of the bias blocks
let bias_lv_n2_ds = v(xdut.xref.core) - v(xdut.xref.rsrc)
let bias_lv_n2_gs = v(xdut.xref.ngate) - v(xdut.xref.rsrc)
let bias_lv_n2_gd = v(xdut.xref.ngate) - v(xdut.xref.core)
let bias_lv_n1 = v(xdut.xref.ngate)
let bias_lv_n7 = v(xdut.xref.nstack)
let bias_lv_n6_ds = v(xdut.xref.bias_sink)
let bias_lv_n6_gd = v(xdut.xref.ngate) - v(xdut.xref.bias_sink)
let bias_lv_s4_ds = v(xdut.xref.start_sink)
let bias_lv_s4_gd = v(xdut.xref.ngate) - v(xdut.xref.start_sink)
let bias_lv_m1 = v(xdut.iout_drv)
let bias_lv_m2 = v(xdut.iout_pa)
let bias_lv_m4 = v(xdut.xmirror.cg_source)
write core_idle.raw vrail ipa iref prail bias_lv_n2_ds bias_lv_n2_gs bias_lv_n2_gd bias_lv_n1 bias_lv_n7 bias_lv_n6_ds bias_lv_n6_gd bias_lv_s4_ds bias_lv_s4_gd bias_lv_m1 bias_lv_m2 bias_lv_m4
.endc
.end
