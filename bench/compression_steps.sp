bitkeel 1.95 GHz compression steps around a given input P1dB
.include netlist/bitkeel.spice

.param pc=-5 steps=5
.include bench/staircase.inc

* Each level holds 24 ns (a 2 ns edge and 2 ns of settling ahead of the 39-period window),
* because every level costs the whole rc netlist about 23 minutes. The later holds override
* those of the include.
.param ref_hold=24n step_hold=24n
.csparam tstop={24n*(steps+1)}

* The 1 dB steps start 1 dB below pc, so that three centre on pc and five reach 3 dB above it for
* a netlist whose P1dB lies above the merged netlist's. The centre is written without
* spaces, because signoff reads an expression only up to its first space when it checks that the
* deck uses the parameters that it sets.
.param centre={pc-1+(steps-1)/2}
bgen gen 0 v = fine_envelope(time, centre, steps)*sin(2*pi*fc*time)
rsource gen rf_in 50
rload rf_out 0 50
blevel level 0 v = fine_level(fine_index(time, steps), centre, steps)

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 0 0 bitkeel
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}

.include bench/reference_twin.inc

.control
save v(xdut.xcore.xref.rsrc) i(vrtwin)
op
let iref_ua = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin)) * 1e6
echo "iref_ua = $&iref_ua"

save v(rf_out) v(level) v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) v(xdut.drv_out) v(xdut.pa_out) v(xdut.xcore.xdrv.mid) v(xdut.xcore.xpa.mid) v(xdut.xcore.cg_pa)
+ v(xdut.drv_in) v(xdut.pa_in)
tran 5p $&tstop 0 5p
let vout = v(rf_out)
let pavs = v(level)
let irail = -(i(vvdd) + i(vvdd_drv) + i(vvdd_pa))
let prail = v(vdd) * irail
let lv_vds_drv = v(xdut.xcore.xdrv.mid)
let lv_vds_pa = v(xdut.xcore.xpa.mid)
let hv_vds_drv = v(xdut.drv_out) - v(xdut.xcore.xdrv.mid)
let hv_vds_pa = v(xdut.pa_out) - v(xdut.xcore.xpa.mid)
let drain_drv = v(xdut.drv_out)
let drain_pa = v(xdut.pa_out)
let hv_vgs_pa = v(xdut.xcore.cg_pa) - v(xdut.xcore.xpa.mid)

* rf lv gates against the ground pins, which the sources sit on or above
let lv_vgs_drv = v(xdut.drv_in)
let lv_vgs_pa = v(xdut.pa_in)
let lv_vgd_drv = v(xdut.drv_in) - v(xdut.xcore.xdrv.mid)
let lv_vgd_pa = v(xdut.pa_in) - v(xdut.xcore.xpa.mid)
write steps.raw vout pavs irail prail lv_vds_drv lv_vds_pa hv_vds_drv hv_vds_pa drain_drv drain_pa hv_vgs_pa lv_vgs_drv lv_vgs_pa lv_vgd_drv lv_vgd_pa
.endc
.end
