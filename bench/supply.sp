Notch-Thermo supply: pulse change across vdda and across vddd, 1.08 to 1.32 V, at the run's temperature
.include $ROOT/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include $ROOT/bench/convert_fixture.sp
btemp tk 0 v=temper

.control
save v(pulse) v(tk) v(vdda) v(vddd)
op
let t0 = v(tk)
set t0v = $&t0
let tlo = t0 - 1
let thi = t0 + 1
set tlov = $&tlo
set thiv = $&thi

* local sensitivity at the corner's own supplies
option temp=$tlov
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_tlo = $&w
let n = length(time) - 1
let va = floor(v(vdda)[n]*100 + 0.5)
let vd = floor(v(vddd)[n]*100 + 0.5)
set va0 = $&va
set vd0 = $&vd
option temp=$thiv
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_thi = $&w
option temp=$t0v
destroy all

* vdda sweep at the corner's vddd (labels in units of 10 mV)
foreach vs 108 120 132
  let vv = $vs/100
  alterparam vdd = $&vv
  reset
  tran 10n 28u
  meas tran t_pr when v(pulse)=0.6 rise=1
  meas tran t_pf when v(pulse)=0.6 fall=1
  let w = (t_pf - t_pr)*1e6
  set pa_$vs = $&w
  if $vs eq $va0
    set p_corner = $&w
  end
  echo "pulse_us_vdda_$vs = $&w"
  destroy all
end

* vddd sweep at the corner's vdda; the corner's own point is the vdda sweep's
let vv = $va0/100
alterparam vdd = $&vv
foreach vs 108 120 132
  if $vs eq $vd0
    set pd_$vs = $p_corner
    set p_now = $p_corner
  else
    let vv = $vs/100
    alterparam vddd = $&vv
    reset
    tran 10n 28u
    meas tran t_pr when v(pulse)=0.6 rise=1
    meas tran t_pf when v(pulse)=0.6 fall=1
    let w = (t_pf - t_pr)*1e6
    set pd_$vs = $&w
    set p_now = $&w
    destroy all
  end
  echo "pulse_us_vddd_$vs = $p_now"
end

let s = ($pw_tlo - $pw_thi)/2
let pa = vector(3)
let pa[0] = $pa_108*1000
let pa[1] = $pa_120*1000
let pa[2] = $pa_132*1000
let pd = vector(3)
let pd[0] = $pd_108*1000
let pd[1] = $pd_120*1000
let pd[2] = $pd_132*1000
let error_vdda_c = (vecmax(pa) - vecmin(pa))/abs(s)
let error_vddd_c = (vecmax(pd) - vecmin(pd))/abs(s)
let error_c = error_vdda_c
if error_vddd_c gt error_c
  let error_c = error_vddd_c
end
echo "s_ns_per_c = $&s"
echo "error_vdda_c = $&error_vdda_c"
echo "error_vddd_c = $&error_vddd_c"
echo "error_c = $&error_c"
.endc
.end
