bitkeel stage currents, reference current and quiescent power at the operating point
.include netlist/bitkeel.spice

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 0 0 bitkeel
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}
rsource rf_in 0 50
rload rf_out 0 50

.include bench/reference_twin.inc

* A failed operating point falls back to a transient one, which can leave the beta multiplier
* dead, so the post script gives no current or power figure below 10 uA of reference current.
.control
save v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) i(vrtwin) v(xdut.xcore.xref.rsrc)
op
let vrail = v(vdd)
let ipa = -i(vvdd_pa)
let idrv = -i(vvdd_drv)
let ibias = -i(vvdd)
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let prail = -v(vdd) * (i(vvdd) + i(vvdd_drv) + i(vvdd_pa))
write bias_point.raw vrail ipa idrv ibias iref prail
.endc
.end
