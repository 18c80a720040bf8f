bitkeel start-up and quiescent power after a 1 us rail ramp
.include netlist/bitkeel.spice

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 0 0 bitkeel
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdd_drv vdd_drv 0 pwl(0 0 1u {vdd})
vvdd_pa vdd_pa 0 pwl(0 0 1u {vdd})
rsource rf_in 0 50
rload rf_out 0 50

.include bench/reference_twin.inc

.control
save v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) i(vrtwin) v(xdut.xcore.xref.rsrc)
+ v(xdut.xcore.xref.core) v(xdut.xcore.xref.ngate) v(xdut.xcore.xref.nstack) v(xdut.xcore.xref.bias_sink)
+ v(xdut.xcore.xref.start_sink) v(xdut.xcore.iout_cg) v(xdut.xcore.xmirror.cg_source)
+ v(xdut.xcore.xmirror.drv_drain) v(xdut.xcore.xmirror.drv_gate)
+ v(xdut.xcore.xmirror.pa_drain) v(xdut.xcore.xmirror.pa_gate) v(xdut.xcore.cg_pa) v(xdut.xcore.cg_drv)
tran 1n 3.5u uic

let vrail = v(vdd)
let ipa = -i(vvdd_pa)
let idrv = -i(vvdd_drv)
let ibias = -i(vvdd)
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let prail = -v(vdd) * (i(vvdd) + i(vvdd_drv) + i(vvdd_pa))
let cg_pa = v(xdut.xcore.cg_pa)
let cg_drv = v(xdut.xcore.cg_drv)

* cg_bias source headroom
* 0.2 V stands for the saturation voltage of xp10, which bench/bias_headroom.sp reads
* below 0.17 V at every corner, because a bench in CI cannot probe devices
let cg_source_spare = v(vdd) - v(xdut.xcore.iout_cg) - 0.2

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
write idle.raw vrail ipa idrv ibias iref prail cg_pa cg_drv cg_source_spare bias_lv_n2_ds bias_lv_n2_gs bias_lv_n2_gd bias_lv_n1 bias_lv_n7 bias_lv_n6_ds bias_lv_n6_gd bias_lv_s4_ds bias_lv_s4_gd bias_lv_m4 bias_lv_m1_ds bias_lv_m1_gs bias_lv_m1_gd bias_lv_m2_ds bias_lv_m2_gs bias_lv_m2_gd
.endc
.end
