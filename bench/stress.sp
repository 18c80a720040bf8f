bitkeel common-gate stress against a copy with hard ac-grounded cg gates
.include netlist/bitkeel.spice

.param mode=0 pc_a=-9 pc_b=-9
.include bench/staircase.inc

* product copy
bgen_a gen_a 0 v = ((1 - mode)*coarse_envelope(time) + mode*fine_envelope(time, pc_a, 3))*sin(2*pi*fc*time)
rsource_a gen_a rf_in_a 50
rload_a rf_out_a 0 50
blevel_a level_a 0 v = (1 - mode)*coarse_level(coarse_index(time)) + mode*fine_level(fine_index(time, 3), pc_a, 3)
xa rf_in_a rf_out_a vdd vdd vdd 0 0 0 bitkeel

* copy with its cg gates held at ac ground, four 133 pF cmim each, far above the 30 pF feedback arm
bgen_b gen_b 0 v = ((1 - mode)*coarse_envelope(time) + mode*fine_envelope(time, pc_b, 3))*sin(2*pi*fc*time)
rsource_b gen_b rf_in_b 50
rload_b rf_out_b 0 50
blevel_b level_b 0 v = (1 - mode)*coarse_level(coarse_index(time)) + mode*fine_level(fine_index(time, 3), pc_b, 3)
xb rf_in_b rf_out_b vdd vdd vdd 0 0 0 bitkeel
xground_drv1 xb.xcore.cg_drv 0 cap_cmim w=300u l=300u
xground_drv2 xb.xcore.cg_drv 0 cap_cmim w=300u l=300u
xground_drv3 xb.xcore.cg_drv 0 cap_cmim w=300u l=300u
xground_drv4 xb.xcore.cg_drv 0 cap_cmim w=300u l=300u
xground_pa1 xb.xcore.cg_pa 0 cap_cmim w=300u l=300u
xground_pa2 xb.xcore.cg_pa 0 cap_cmim w=300u l=300u
xground_pa3 xb.xcore.cg_pa 0 cap_cmim w=300u l=300u
xground_pa4 xb.xcore.cg_pa 0 cap_cmim w=300u l=300u

vvdd vdd 0 {vdd}
.include bench/reference_twin.inc

.control
save v(xa.xcore.xref.rsrc) i(vrtwin)
op
let iref_ua = v(xa.xcore.xref.rsrc) * abs(i(vrtwin)) * 1e6
echo "iref_ua = $&iref_ua"

save v(rf_out_a) v(rf_out_b)
tran 10p 300n 0 10p

* coarse p1db of each copy
foreach copy a b
  let wsin = v(rf_out_$copy) * sin(2*pi*1.95e9*time)
  let wcos = v(rf_out_$copy) * cos(2*pi*1.95e9*time)
  let gains = vector(10)
  let k = 0
  while k < 10
    let t2 = 30n*(k + 1)
    let t1 = t2 - 20n
    meas tran qs integ wsin from=$&t1 to=$&t2
    meas tran qc integ wcos from=$&t1 to=$&t2
    let amp = 2/20n*sqrt(qs^2 + qc^2)
    let gains[k] = 10*log10(amp^2/100/1e-3) + 20 - k*20/9
    let k = k + 1
  end
  let target = gains[0] - 1
  let found = 0
  let pcx = 0
  let k = 1
  while k < 10
    if found = 0
      if gains[k] < target
        let pcx = -20 + (k - 1)*20/9 + 20/9*(gains[k - 1] - target)/(gains[k - 1] - gains[k])
        let found = 1
      end
    end
    let k = k + 1
  end
  echo "coarse_p1db_in_$copy = $&pcx"
  set pc_$copy = "$&pcx"
end

* reference level and three steps around each copy's own p1db
alterparam mode=1
alterparam pc_a=$pc_a
alterparam pc_b=$pc_b
reset
save v(rf_out_a) v(rf_out_b) v(level_a) v(level_b) v(xa.drv_out) v(xa.pa_out) v(xb.drv_out) v(xb.pa_out) v(xa.xcore.cg_drv) v(xa.xcore.cg_pa) v(xb.xcore.cg_drv) v(xb.xcore.cg_pa)
tran 10p 280n 0 10p
let vout_a = v(rf_out_a)
let vout_b = v(rf_out_b)
let pavs_a = v(level_a)
let pavs_b = v(level_b)
let vdg_a_drv = v(xa.drv_out) - v(xa.xcore.cg_drv)
let vdg_a_pa = v(xa.pa_out) - v(xa.xcore.cg_pa)
let vdg_b_drv = v(xb.drv_out) - v(xb.xcore.cg_drv)
let vdg_b_pa = v(xb.pa_out) - v(xb.xcore.cg_pa)
write stress.raw vout_a vout_b pavs_a pavs_b vdg_a_drv vdg_a_pa vdg_b_drv vdg_b_pa
.endc
.end
