Notch-Thermo rec_late: vdda 100 us after vddd, rst_n released at 2 us, trim and a conversion
.include $ROOT/netlist/notch_analog.sp
.include $ROOT/bench/logic_fixture.sp
* the logic: the Icarus build, the largest step at the d_cosim delay
.model lf_shim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_shim.vvp"] delay=10n

vsa vdda 0 pwl(0 0 100u 0 101u {vdd})
vsd vddd 0 {vddd}
vrst rstn_a 0 pwl(0 0 2u 0 2.001u 1)
vconv conv_a 0 1

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog
* cshunt: 100 aF from every node to ground. The kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
.options method=gear reltol=1e-4 cshunt=1e-16

.control
save v(pulse) v(ready) v(err) v(trip) v(bgood) v(vdda) v(vddd) v(xdut.ramp) v(xdut.vref)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
+ v(hc11) v(hc10) v(hc9) v(hc8) v(hc7) v(hc6) v(hc5) v(hc4)
+ v(hc3) v(hc2) v(hc1) v(hc0)
tran 20n 142u 0 10n
let n = length(time) - 1
let vh = 0.5*v(vddd)[n]
let va = 0.5*v(vdda)[n]
let trim_code = 0
let w = 1
foreach k 0 1 2 3 4
  let bk = v(tc$k)
  let trim_code = trim_code + w*(bk[n] gt 0.5)
  let w = 2*w
end
echo "trim_code = $&trim_code"

* nothing may happen while vdda is down
meas tran pulse_early max v(pulse) from=2u to=100u
meas tran ready_early max v(ready) from=2u to=100u
meas tran err_early max v(err) from=2u to=100u
let quiet_fail = (pulse_early gt vh) + (ready_early gt 0.5) + (err_early gt 0.5)
echo "before_vdda_failures = $&quiet_fail"
meas tran t_bgood when v(bgood)=$&va rise=1
meas tran t_ready when v(ready)=0.5 rise=1
let bgood_us = t_bgood*1e6
let ready_us = t_ready*1e6
echo "bgood_us = $&bgood_us"
echo "ready_us = $&ready_us"

* the first conversion against its own Vref, ramp slope and comparator delay
meas tran t_pr when v(pulse)=$&vh rise=1 td=100u
let t_from = t_pr
meas tran t_pf when v(pulse)=$&vh fall=1 td=$&t_from
let width = t_pf - t_pr
let t_read = t_pf + 200n
let count = 0
let w = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran h$b find v(hc$b) at=$&t_read
  let count = count + w*(h$b gt 0.5)
  let w = 2*w
end
let count_error = abs(count - width*100e6)
let t_a = t_pr + 0.2*width
let t_b = t_pr + 0.8*width
meas tran ramp_a find v(xdut.ramp) at=$&t_a
meas tran ramp_b find v(xdut.ramp) at=$&t_b
meas tran t_cross when v(xdut.ramp)=v(xdut.vref) rise=1 td=$&t_from
let t_x = t_cross
meas tran vref_x find v(xdut.vref) at=$&t_x
meas tran t_trip when v(trip)=$&va rise=1 td=$&t_from
let slope = (ramp_b - ramp_a)/(t_b - t_a)
let delay = t_trip - t_cross
let pulse_error_ns = abs(width - vref_x/slope - delay)*1e9
let delay_ns = delay*1e9
let pulse_us = width*1e6
let error_seen = vecmax(v(err)) gt 0.5
echo "pulse_us = $&pulse_us"
echo "count = $&count"
echo "error_seen = $&error_seen"
echo "pulse_error_ns = $&pulse_error_ns"
echo "delay_ns = $&delay_ns"
echo "count_error = $&count_error"
let failures = quiet_fail + error_seen + (pulse_error_ns gt 25) + (delay_ns gt 200) + (count_error gt 1)
echo "failures = $&failures"
.endc
.end
