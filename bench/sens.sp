Notch-Thermo sens: pulse sensitivity, conversions at T-1 and T+1 C
* The pulse width (as the host counts it) at one degree below and above the run's temperature;
* sensitivity_ns_per_c = (pulse(T-1) - pulse(T+1))/2 in ns per C. Each conversion starts from power-
* up: vdda ramps in 1 us and the conversion starts 6 us later (the start-up row asks 1% in 5 us).
.include $ROOT/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include $ROOT/bench/convert_fixture.sp
* the run's temperature, read back in .control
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
option temp=$tlov
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_lo = $&w
destroy all
option temp=$thiv
tran 10n 28u
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let w = (t_pf - t_pr)*1e9
set pw_hi = $&w
destroy all
let t0 = $t0v
let pulse_lo_us = $pw_lo/1000
let pulse_hi_us = $pw_hi/1000
let sensitivity_ns_per_c = ($pw_lo - $pw_hi)/2
echo "temp_c = $&t0"
echo "pulse_lo_us = $&pulse_lo_us"
echo "pulse_hi_us = $&pulse_hi_us"
echo "sensitivity_ns_per_c = $&sensitivity_ns_per_c"
.endc
.end
