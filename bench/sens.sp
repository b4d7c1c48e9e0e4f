Notch-Thermo sens: pulse sensitivity from conversions at T-1 and T+1 C
.include $ROOT/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include $ROOT/bench/convert_fixture.sp
btemp tk 0 v=temper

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
