Notch-Thermo supply: pulse change across vdda 1.08 to 1.32 V at the run's temperature
* Conversions at vdda = 1.08, 1.2 and 1.32 V (vddd stays at the corner's), and at T-1 and T+1 C at
* the corner's vdda for the local sensitivity. error_c = (largest - smallest pulse over the three
* supplies) / sensitivity, in C.
.include $ROOT/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include $ROOT/bench/convert_fixture.sp
btemp tk 0 v=temper
* abstol and vntol tightened: with the defaults a conversion at slow, 80 C stopped on "timestep too small"
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
save v(pulse) v(tk)
op
let t0 = v(tk)
set t0v = $&t0
let tlo = t0 - 1
let thi = t0 + 1
set tlov = $&tlo
set thiv = $&thi
* local sensitivity at the corner's own supply
option temp=$tlov
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_tlo = $&w
option temp=$thiv
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_thi = $&w
option temp=$t0v
destroy all
* the supply sweep (labels are the supply in units of 10 mV)
foreach vs 108 120 132
  let vv = $vs/100
  alterparam vdd = $&vv
  reset
  tran 10n 28u
  meas tran t_pr when v(pulse)=0.6 rise=1
  meas tran t_pf when v(pulse)=0.6 fall=1
  let w = (t_pf - t_pr)*1e6
  set pw_$vs = $&w
  echo "pulse_us_$vs = $&w"
  destroy all
end
let s = ($pw_tlo - $pw_thi)/2
let pv = vector(3)
let pv[0] = $pw_108*1000
let pv[1] = $pw_120*1000
let pv[2] = $pw_132*1000
let error_c = (vecmax(pv) - vecmin(pv))/abs(s)
echo "s_ns_per_c = $&s"
echo "error_c = $&error_c"
.endc
.end
