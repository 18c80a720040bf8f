bitkeel 1.95 GHz two-tone test of the transistors
.include netlist/bitkeel.spice

.param tone_dbm=-17 max_step=5p
.include bench/staircase.inc
.param half_spacing=2.5e6 rise=5n
.csparam max_step={max_step}

* 50 ohm generator with both tones ramped in over the first 5 ns
bgen gen 0 v = amplitude(tone_dbm)*ramp(time/rise)*2*cos(2*pi*half_spacing*time)*sin(2*pi*fc*time)
rsource gen rf_in 50
rload rf_out 0 50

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

* 400 ns of settling and two envelope periods
* The run ends 1 ns late, because the demodulated envelope loses one carrier period.
save v(rf_out) v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa)
tran $&max_step 1.201u 0 $&max_step
let vout = v(rf_out)
let irail = -(i(vvdd) + i(vvdd_drv) + i(vvdd_pa))
write twotone_transistor.raw vout irail

* rail power and total output power over the two envelope periods
let prail = v(vdd) * irail
let pload = vout * vout / 50
meas tran prail_avg avg prail from=401n to=1.201u
meas tran pload_avg avg pload from=401n to=1.201u
let pdc_mw = prail_avg * 1e3
let pout_total_dbm = 10 * log10(pload_avg / 1e-3)
echo "pdc_mw = $&pdc_mw"
echo "pout_total_dbm = $&pout_total_dbm"
.endc
.end
