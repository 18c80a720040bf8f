bitkeel rail ripple to power-stage quiescent current
.include netlist/bitkeel.spice

xdut rf_in rf_out vdd vdd_drv vdd_pa 0 0 0 bitkeel
vvdd vdd 0 dc {vdd} ac 1
vvdd_drv vdd_drv 0 dc {vdd} ac 1
vvdd_pa vdd_pa 0 dc {vdd} ac 1
rsource rf_in 0 50
rload rf_out 0 50

.include bench/reference_twin.inc

.control
save v(xdut.xcore.xref.rsrc) i(vrtwin) i(vvdd_pa) v(xdut.pa_in)
op
let iref = v(xdut.xcore.xref.rsrc) * abs(i(vrtwin))
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
let ipa = i(vvdd_pa)
write supply_op.raw ipa iref

ac dec 20 1 10meg
let ipa = i(vvdd_pa)
let vgate = v(xdut.pa_in)
write supply_ac.raw ipa vgate
.endc
.end
