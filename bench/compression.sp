bitkeel 1.95 GHz compression sweep
.include netlist/bitkeel.spice

.param mode=0 pc=-8
.include bench/staircase.inc

* 50 ohm generator and load
bgen gen 0 v = ((1 - mode)*coarse_envelope(time) + mode*fine_envelope(time, pc, 7))*sin(2*pi*fc*time)
rsource gen rf_in 50
rload rf_out 0 50
blevel level 0 v = (1 - mode)*coarse_level(coarse_index(time)) + mode*fine_level(fine_index(time, 7), pc, 7)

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

save v(rf_out) v(level) v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) v(xdut.drv_out) v(xdut.pa_out) v(xdut.xcore.xdrv.mid) v(xdut.xcore.xpa.mid)

* coarse pass
tran 10p 300n 0 10p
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
write coarse.raw vout pavs irail prail lv_vds_drv lv_vds_pa hv_vds_drv hv_vds_pa drain_drv drain_pa

* fundamental of each coarse level over its last 39 periods
let wsin = vout * sin(2*pi*1.95e9*time)
let wcos = vout * cos(2*pi*1.95e9*time)
let gains = vector(10)
let k = 0
while k < 10
  let t2 = 30n*(k + 1)
  let t1 = t2 - 20n
  meas tran qs integ wsin from=$&t1 to=$&t2
  meas tran qc integ wcos from=$&t1 to=$&t2
  let amp = 2/20n*sqrt(qs^2 + qc^2)
  let level_dbm = -20 + k*20/9
  let gains[k] = 10*log10(amp^2/100/1e-3) - level_dbm
  let k = k + 1
end

* first level 1 dB below the first level's gain
let target = gains[0] - 1
let found = 0
let pcx = 0
let k = 1
while k < 10
  if found = 0
    if gains[k] < target
      let d0 = -20 + (k - 1)*20/9
      let g0 = gains[k - 1]
      let g1 = gains[k]
      let pcx = d0 + 20/9*(g0 - target)/(g0 - g1)
      let found = 1
    end
  end
  let k = k + 1
end
echo "coarse_found = $&found"
echo "coarse_p1db_in_deck_dbm = $&pcx"
set pcv = "$&pcx"

* fine pass around the coarse estimate
* The fine pass steps at 5 ps, because 10 ps reads P1dB 0.045 dB high at ss_hot.
alterparam mode=1
alterparam pc=$pcv
reset
save v(rf_out) v(level) v(vdd) i(vvdd) i(vvdd_drv) i(vvdd_pa) v(xdut.drv_out) v(xdut.pa_out) v(xdut.xcore.xdrv.mid) v(xdut.xcore.xpa.mid) v(xdut.xcore.cg_pa)
+ v(xdut.drv_in) v(xdut.pa_in)
tran 5p 600n 0 5p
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
write compression.raw vout pavs irail prail lv_vds_drv lv_vds_pa hv_vds_drv hv_vds_pa drain_drv drain_pa hv_vgs_pa lv_vgs_drv lv_vgs_pa lv_vgd_drv lv_vgd_pa
.endc
.end
