Notch-Thermo linearity: conversions at 0 to 100 C in 10 C steps, error against the endpoint line
.include $ROOT/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include $ROOT/bench/convert_fixture.sp
.csparam cref_n = {cref_n}
* the transient's step (the halved step checks that no figure moves with it)
.param tstep = 10n
.csparam tstep_c = {tstep}

.control
save v(start) v(pulse) v(xdut.ramp) v(xdut.vref) v(ccal)
foreach tc 0 10 20 30 40 50 60 70 80 90 100
  option temp=$tc
  tran $&tstep_c 28u
  meas tran t_st when v(start)=0.6 rise=1
  meas tran t_pr when v(pulse)=0.6 rise=1
  meas tran t_pf when v(pulse)=0.6 fall=1
  meas tran vref_st find v(xdut.vref) at=$&t_st
  let v20 = 0.2*vref_st
  let v80 = 0.8*vref_st
  meas tran t20 when v(xdut.ramp)=$&v20 rise=1
  meas tran t80 when v(xdut.ramp)=$&v80 rise=1
  let t_cal = t_st + 1.2u
  meas tran vcal find v(ccal) at=$&t_cal
  let w = (t_pf - t_pr)*1e6
  let vr = vref_st*1e3
  let ir = 100n*1u/vcal*cref_n*(v80 - v20)/(t80 - t20)*1e9
  set pw_$tc = $&w
  echo "vref_mv_$tc = $&vr"
  echo "iref_na_$tc = $&ir"
  echo "pulse_us_$tc = $&w"
  destroy all
end
let p = vector(11)
let p[0] = $pw_0
let p[1] = $pw_10
let p[2] = $pw_20
let p[3] = $pw_30
let p[4] = $pw_40
let p[5] = $pw_50
let p[6] = $pw_60
let p[7] = $pw_70
let p[8] = $pw_80
let p[9] = $pw_90
let p[10] = $pw_100
let tt = vector(11)*10
let slope = (p[10] - p[0])/100
let line = p[0] + slope*tt
let err = abs(p - line)/abs(slope)
let error_c = vecmax(err)
let s0_ns_per_c = (p[0] - p[1])/10*1000
let s100_ns_per_c = (p[9] - p[10])/10*1000
echo "error_c = $&error_c"
echo "s0_ns_per_c = $&s0_ns_per_c"
echo "s100_ns_per_c = $&s100_ns_per_c"
.endc
.end
