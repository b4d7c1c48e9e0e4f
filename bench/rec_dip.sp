Notch-Thermo rec_dip: a 10 us dip of vdda to 0.5 V after ready (dip_in_conv = 0) or during a conversion (1)
.include $ROOT/netlist/notch_analog.sp
.include $ROOT/bench/logic_fixture.sp
* the logic: the Icarus build, the largest step at the d_cosim delay
.model lf_shim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_shim.vvp"] delay=10n

.param dip_in_conv = 0
.param t_dip = {dip_in_conv > 0.5 ? 25u : 22u}
.param t_conv = {dip_in_conv > 0.5 ? 0 : 54u}
.csparam t_dip_c = {t_dip}
.csparam t_conv_c = {t_conv}
.csparam dip_in_conv_c = {dip_in_conv}

vsa vdda 0 pwl(0 0 1u {vdd} {t_dip} {vdd} {t_dip+0.1u} 0.5 {t_dip+10.1u} 0.5 {t_dip+10.2u} {vdd})
vsd vddd 0 {vddd}
vrst rstn_a 0 pwl(0 0 2u 0 2.001u 1)
* conv rises 1 ns after t_conv (at 1 ns when it is high from power-up): the PWL times increase
vconv conv_a 0 pwl(0 0 {t_conv+1n} 0 {t_conv+2n} 1)

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog
* cshunt: 100 aF from every node to ground. The kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
.options method=gear reltol=1e-4 cshunt=1e-16

.control
save v(pulse) v(ready) v(err) v(trip) v(bgood) v(vdda) v(vddd) v(xdut.ramp) v(xdut.vref)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
+ v(hc11) v(hc10) v(hc9) v(hc8) v(hc7) v(hc6) v(hc5) v(hc4)
+ v(hc3) v(hc2) v(hc1) v(hc0)
tran 20n 80u 0 10n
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

* what the logic saw of the dip
let t_dip = t_dip_c
let t_back = t_dip + 10.2u
let t_late = t_dip + 12u
meas tran ready_before find v(ready) at=$&t_dip
meas tran bgood_min min v(bgood) from=$&t_dip to=$&t_back
meas tran ready_min min v(ready) from=$&t_dip to=$&t_late
meas tran err_back find v(err) at=$&t_late
let bgood_fell = bgood_min lt va
let ready_fell = ready_min lt 0.5
echo "bgood_fell = $&bgood_fell"
echo "ready_fell = $&ready_fell"
echo "error_after_dip = $&err_back"
meas tran t_ready2 when v(ready)=0.5 rise=1 td=$&t_back
let ready_again_us = t_ready2*1e6
echo "ready_again_us = $&ready_again_us"

* the first conversion that starts after the dip, against its own Vref, slope and delay
let failures = 9999
let pulse_error_ns = 9999
let delay_ns = 9999
let count_error = 9999
meas tran t_pr when v(pulse)=$&vh rise=1 td=$&t_back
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
echo "pulse_us = $&pulse_us"
echo "count = $&count"

* error describes the last conversion: set after a cut one, cleared by the next that ends
let t_after = t_pf + 100n
meas tran err_end find v(err) at=$&t_after
echo "error_after_next = $&err_end"
let failures = (pulse_error_ns gt 25) + (delay_ns gt 200) + (count_error gt 1) + (err_end gt 0.5)
if dip_in_conv_c gt 0.5
  let failures = failures + (err_back lt 0.5)
else
  let failures = failures + (err_back gt 0.5)
end
echo "pulse_error_ns = $&pulse_error_ns"
echo "delay_ns = $&delay_ns"
echo "count_error = $&count_error"
echo "failures = $&failures"
.endc
.end
