Notch-Thermo rec_ramp: vdda rising over 1 ms, rst_n released at 1.08 V (or at 2 us), trim, and a conversion at the full supply
.include $ROOT/netlist/notch_analog.sp
.include $ROOT/bench/logic_fixture.sp
* the logic: the Icarus build, the largest step at the d_cosim delay
.model lf_shim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_shim.vvp"] delay=10n

* rst_early = 1: the host releases rst_n at 2 us, before vdda is up
.param t_ramp = 1m rst_early = 0
.param t_rst = {rst_early > 0.5 ? 2u : t_ramp*1.08/vdd}
.csparam t_ramp_c = {t_ramp}
.csparam t_end = {t_ramp + 45u}

vsa vdda 0 pwl(0 0 {t_ramp} {vdd})
vsd vddd 0 {vddd}
vrst rstn_a 0 pwl(0 0 {t_rst} 0 {t_rst+1n} 1)
vconv conv_a 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} 1)

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog

* ---- clock gate ----
* The clock runs from 100 ns before rst_n rises (or, with rst_n early, from bgood's first rise) until
* ready, and again from conv. Before, a running clock only shifts zeros through the synchronisers;
* in ready with conv low the logic only waits, and bgood is watched on the analog side instead. A
* stopped clock lets the solver take long steps on the slow ramp.
.param t_clock = {rst_early > 0.5 ? t_ramp : t_rst - 100n}
vclkon clkon_a 0 pwl(0 0 {t_clock} 0 {t_clock+1n} 1)
vlatch latch_a 0 {rst_early}
aclkin [clkon_a latch_a] [clkon latch_en] lf_abr1
abgseen latch_en bgood_d null null bgseen bgseen_n lf_latch
aready ready_d ready_n lf_inv
astart [clkon bgseen] started lf_or
abusy [started ready_n] busy lf_and
aclkor [busy conv_d] clkrun lf_or
.model lf_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0
.model lf_inv d_inverter rise_delay=10p fall_delay=10p
.model lf_or d_or rise_delay=10p fall_delay=10p
.model lf_and d_and rise_delay=10p fall_delay=10p

* Every rising clock edge is an analog breakpoint (through a toggle and a bridge): the solver keeps
* to the clock while it runs, so the bridges see each edge in time.
aone one lf_pullup
atoggle one clk null null clk_half clk_half_n lf_toggle
aclkstep [clk_half] [clk_step] lf_dread
rclkstep clk_step 0 1meg
.model lf_toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p ic=0

* cshunt: 100 aF from every node to ground. The kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
.options method=gear reltol=1e-4 cshunt=1e-16

.control
save v(pulse) v(ready) v(err) v(trip) v(bgood) v(vdda) v(vddd) v(xdut.ramp) v(xdut.vref)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
+ v(hc11) v(hc10) v(hc9) v(hc8) v(hc7) v(hc6) v(hc5) v(hc4)
+ v(hc3) v(hc2) v(hc1) v(hc0) v(nc0)
* the first conversion is the one judged: stop once the host has latched its count
stop when v(nc0) > 0.5
tran 1u $&t_end
let n = length(time) - 1
let trim_code = 0
let w = 1
foreach k 0 1 2 3 4
  let bk = v(tc$k)
  let trim_code = trim_code + w*(bk[n] gt 0.5)
  let w = 2*w
end
let error_seen = vecmax(v(err)) gt 0.5
let ready_seen = vecmax(v(ready)) gt 0.5
let vh = 0.5*v(vddd)[n]
let va = 0.5*v(vdda)[n]
let pulse_seen = vecmax(v(pulse)) gt vh
echo "trim_code = $&trim_code"
echo "error_seen = $&error_seen"

* bias-good and ready against vdda; bgood must not fall once it has risen
meas tran t_bgood when v(bgood)=$&va rise=1
let t_x = t_bgood
meas tran vdda_bgood_v find v(vdda) at=$&t_x
meas tran t_ready when v(ready)=0.5 rise=1
let t_x = t_ready
meas tran vdda_ready_v find v(vdda) at=$&t_x
let margin = v(bgood) - 0.5*v(vdda) + 10*(time le t_bgood)
let bgood_fell = vecmin(margin) lt 0
let bgood_us = t_bgood*1e6
let ready_us = t_ready*1e6
echo "bgood_us = $&bgood_us"
echo "ready_us = $&ready_us"
echo "bgood_fell = $&bgood_fell"

* the first conversion, at the full supply, against its own Vref, ramp slope and comparator delay
let failures = 9999
let pulse_error_ns = 9999
let delay_ns = 9999
let count_error = 9999
if ready_seen & pulse_seen
  let t_from = t_ramp_c
  meas tran t_pr when v(pulse)=$&vh rise=1 td=$&t_from
  meas tran t_pf when v(pulse)=$&vh fall=1 td=$&t_from
  let width = t_pf - t_pr
  let count = 0
  let w = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11
    let hb = v(hc$b)
    let count = count + w*(hb[n] gt 0.5)
    let w = 2*w
  end
  let count_error = abs(count - width*100e6)
  let t_a = t_pr + 0.2*width
  let t_b = t_pr + 0.8*width
  meas tran ramp_a find v(xdut.ramp) at=$&t_a
  meas tran ramp_b find v(xdut.ramp) at=$&t_b
  let t_x = t_pr
  meas tran t_cross when v(xdut.ramp)=v(xdut.vref) rise=1 td=$&t_x
  let t_x = t_cross
  meas tran vref_x find v(xdut.vref) at=$&t_x
  let t_x = t_pr
  meas tran t_trip when v(trip)=$&va rise=1 td=$&t_x
  let slope = (ramp_b - ramp_a)/(t_b - t_a)
  let delay = t_trip - t_cross
  let pulse_error_ns = abs(width - vref_x/slope - delay)*1e9
  let delay_ns = delay*1e9
  let pulse_us = width*1e6
  echo "pulse_us = $&pulse_us"
  echo "count = $&count"
  let failures = error_seen + bgood_fell + (pulse_error_ns gt 25) + (delay_ns gt 200) + (count_error gt 1)
end
echo "pulse_error_ns = $&pulse_error_ns"
echo "delay_ns = $&delay_ns"
echo "count_error = $&count_error"
echo "failures = $&failures"
.endc
.end
