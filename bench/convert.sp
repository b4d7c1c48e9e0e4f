Notch-Thermo convert: one conversion of the whole analog IP, start and trim code from the bench
.include $ROOT/netlist/notch_analog.sp
.param t_run = 12u t_start = 12.1u
.include $ROOT/bench/convert_fixture.sp
.csparam cref_n = {cref_n}
* the transient's step (the halved step checks that no figure moves with it)
.param tstep = 10n
.csparam tstep_c = {tstep}

.control
save v(start) v(pulse) v(xdut.ramp) v(xdut.vref) v(ccal) i(vsa)
tran $&tstep_c 36u
meas tran t_st when v(start)=0.6 rise=1
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1

* reset: Cref below 0.1 mV after the pulse, or the logic's 320 ns guard if longer
let t_rst_from = t_pf + 1n
meas tran t_rst when v(xdut.ramp)=1e-4 fall=1 td=$&t_rst_from
let reset_us = (t_rst - t_pf)*1e6
let guard_us = 0.32
if reset_us gt guard_us
  let guard_us = reset_us
end

* ramp current from the slope and the calibration cap
meas tran vref_st find v(xdut.vref) at=$&t_st
let t_rest = t_st - 5n
meas tran rest_v find v(xdut.ramp) at=$&t_rest
let v20 = 0.2*vref_st
let v80 = 0.8*vref_st
meas tran t20 when v(xdut.ramp)=$&v20 rise=1
meas tran t80 when v(xdut.ramp)=$&v80 rise=1
let t_cal = t_st + 1.2u
meas tran vcal find v(ccal) at=$&t_cal

let t_end = t_pf + 320n
meas tran iavg avg i(vsa) from=$&t_st to=$&t_end
let pulse_us = (t_pf - t_pr)*1e6
let window_us = (t_pf - t_st)*1e6 + guard_us
let idda_ua = -iavg*1e6
let vref_mv = vref_st*1e3
let ccal_f = 100n*1u/vcal
let iref_na = ccal_f*cref_n*(v80 - v20)/(t80 - t20)*1e9
let rest_uv = rest_v*1e6
echo "window_us = $&window_us"
echo "idda_ua = $&idda_ua"
echo "pulse_us = $&pulse_us"
echo "reset_us = $&reset_us"
echo "vref_mv = $&vref_mv"
echo "iref_na = $&iref_na"
echo "rest_uv = $&rest_uv"
.endc
.end
