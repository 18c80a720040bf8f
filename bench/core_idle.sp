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
+ v(xdut.xcore.xref.pgate) v(xdut.xcore.xref.pfilter) v(xdut.xcore.xref.pcascode) v(xdut.xcore.xref.ncascode) v(xdut.xcore.xref.pdiode) v(xdut.xcore.xref.pa_feed) v(xdut.xcore.xref.pa_pgate) v(xdut.xcore.xref.pa_pfilter) v(xdut.xcore.iout_cg) v(xdut.xcore.iout_drv) v(xdut.xcore.iout_pa) v(xdut.xcore.xmirror.cg_loop) v(xdut.xcore.cg_bias) v(xdut.xcore.cg_drv) v(xdut.xcore.cg_pa) v(xdut.xcore.xmirror.drv_supply) v(xdut.xcore.xmirror.pa_supply) v(drv_in) v(pa_in)
tran 1n 3.5u uic

let vrail = v(vdd)
let ipa = -i(vvdd_pa)
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let prail = -v(vdd) * (i(vvdd) + i(vvdd_drv) + i(vvdd_pa))

* every bias node, each held to 2 % of its final value by the start-up count
let node_pgate = v(xdut.xcore.xref.pgate)
let node_pfilter = v(xdut.xcore.xref.pfilter)
let node_ngate = v(xdut.xcore.xref.ngate)
let node_pcascode = v(xdut.xcore.xref.pcascode)
let node_ncascode = v(xdut.xcore.xref.ncascode)
let node_pdiode = v(xdut.xcore.xref.pdiode)
let node_pa_feed = v(xdut.xcore.xref.pa_feed)
let node_pa_pgate = v(xdut.xcore.xref.pa_pgate)
let node_pa_pfilter = v(xdut.xcore.xref.pa_pfilter)
let node_iout_cg = v(xdut.xcore.iout_cg)
let node_iout_drv = v(xdut.xcore.iout_drv)
let node_iout_pa = v(xdut.xcore.iout_pa)
let node_cg_loop = v(xdut.xcore.xmirror.cg_loop)
let node_cg_source = v(xdut.xcore.xmirror.cg_source)
let node_cg_bias = v(xdut.xcore.cg_bias)
let node_cg_drv = v(xdut.xcore.cg_drv)
let node_cg_pa = v(xdut.xcore.cg_pa)
let node_drv_supply = v(xdut.xcore.xmirror.drv_supply)
let node_pa_supply = v(xdut.xcore.xmirror.pa_supply)
let node_drv_gate = v(xdut.xcore.xmirror.drv_gate)
let node_pa_gate = v(xdut.xcore.xmirror.pa_gate)
let node_drv_in = v(drv_in)
let node_pa_in = v(pa_in)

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
+ node_pgate node_pfilter node_ngate node_pcascode node_ncascode node_pdiode node_pa_feed node_pa_pgate node_pa_pfilter node_iout_cg node_iout_drv node_iout_pa node_cg_loop node_cg_source node_cg_bias node_cg_drv node_cg_pa node_drv_supply node_pa_supply node_drv_gate node_pa_gate node_drv_in node_pa_in
.endc
.end
