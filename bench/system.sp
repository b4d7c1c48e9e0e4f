Notch-Thermo system: the whole IP with its logic through d_cosim, power-up, trim, two conversions
.include $ROOT/netlist/notch_analog.sp
.include $ROOT/bench/logic_fixture.sp
* the logic: the Icarus build, the largest step at the d_cosim delay
.model lf_shim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_shim.vvp"] delay=10n

* supplies and host
vsa vdda 0 pwl(0 0 1u {vdd})
vsd vddd 0 {vddd}
vrst rstn_a 0 pwl(0 0 2u 0 2.001u 1)
vconv conv_a 0 1

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog

* calibration cap of Cref's drawn size, charged by a known 100 nA from 1 us to 2 us: iref_na is the
* charging current into the drawn Cref alone (information; the ramp node also has its wires)
.param cref_w = 54.2u cref_l = 54.2u
xccal ccal 0 cap_cmim w={cref_w} l={cref_l}
ical 0 ccal pwl(0 0 1u 0 1.001u 100n 2u 100n 2.001u 0)
rcal ccal 0 1e12

* trtol=1 for crossing times that do not move with the step (as the conversion fixture); the
* largest step tmax stays at the logic's 10 ns d_cosim delay (halved only to check the crossings)
* cshunt: 100 aF from every node to ground. The kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-16
.param tmax = 10n
.csparam tmax_c = {tmax}

.control
save v(pulse) v(ready) v(err) v(trip) v(vdda) v(vddd) v(xdut.ramp) v(xdut.vref) v(ccal)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
+ v(hc11) v(hc10) v(hc9) v(hc8) v(hc7) v(hc6) v(hc5) v(hc4)
+ v(hc3) v(hc2) v(hc1) v(hc0) v(nc3) v(nc2) v(nc1) v(nc0)
let tprint = 2*tmax_c
tran $&tprint 62u 0 $&tmax_c
let n = length(time) - 1

* end-of-run read-outs
let nconv = 0
let w = 1
foreach k 0 1 2 3
  let bk = v(nc$k)
  let nconv = nconv + w*(bk[n] gt 0.5)
  let w = 2*w
end
let trim_code = 0
let w = 1
foreach k 0 1 2 3 4
  let bk = v(tc$k)
  let trim_code = trim_code + w*(bk[n] gt 0.5)
  let w = 2*w
end
let ready_seen = vecmax(v(ready)) gt 0.5
let error_seen = vecmax(v(err)) gt 0.5
echo "nconv = $&nconv"
echo "trim_code = $&trim_code"
echo "error_seen = $&error_seen"

* Every figure stays 9999 unless ready rose, error stayed low and two conversions ended.
let count_error = 9999
let pulse_error_ns = 9999
let repeat_ns = 9999
let delay_ns = 9999
if ready_seen & (error_seen eq 0) & (nconv ge 2)
  meas tran t_ready when v(ready)=0.5 rise=1
  meas tran vcal find v(ccal) at=2.5u
  let ccal_f = 100n*1u/vcal
  let vh = 0.5*v(vddd)[n]
  let va = 0.5*v(vdda)[n]
  let worst = 0
  let delay_max = -1
  foreach k 1 2
    meas tran t_pr$k when v(pulse)=$&vh rise=$k
    meas tran t_pf$k when v(pulse)=$&vh fall=$k
    let width = t_pf$k - t_pr$k

    * the host latches its count a few clocks after the fall
    let t_read = t_pf$k + 200n
    let count = 0
    let w = 1
    foreach b 0 1 2 3 4 5 6 7 8 9 10 11
      meas tran h$k$b find v(hc$b) at=$&t_read
      let count = count + w*(h$k$b gt 0.5)
      let w = 2*w
    end
    let e = abs(count - width*100e6)
    if e gt count_error
      let count_error = e
    end
    if $k eq 1
      let count_error = e
    end

    * ramp slope over 20-80% of the pulse; Vref where the ramp meets it; comparator delay from there
    let t_start = t_pr$k
    let t_rest = t_start - 5n
    let t_a = t_pr$k + 0.2*width
    let t_b = t_pr$k + 0.8*width
    meas tran rest$k find v(xdut.ramp) at=$&t_rest
    meas tran ramp_a$k find v(xdut.ramp) at=$&t_a
    meas tran ramp_b$k find v(xdut.ramp) at=$&t_b
    meas tran t_cross$k when v(xdut.ramp)=v(xdut.vref) rise=1 td=$&t_start
    let t_x = t_cross$k
    meas tran vref$k find v(xdut.vref) at=$&t_x
    meas tran t_trip$k when v(trip)=$&va rise=1 td=$&t_start
    let slope = (ramp_b$k - ramp_a$k)/(t_b - t_a)
    let t_c = t_pr$k + 0.05*width
    let t_d = t_pr$k + 0.25*width
    let t_e = t_pr$k + 0.75*width
    let t_f = t_pr$k + 0.95*width
    meas tran ramp_c$k find v(xdut.ramp) at=$&t_c
    meas tran ramp_d$k find v(xdut.ramp) at=$&t_d
    meas tran ramp_e$k find v(xdut.ramp) at=$&t_e
    meas tran ramp_f$k find v(xdut.ramp) at=$&t_f
    let change_pct = ((ramp_f$k - ramp_e$k) - (ramp_d$k - ramp_c$k))/(0.2*width*slope)*100
    let start_mv = (ramp_a$k - slope*0.2*width)*1e3
    * expected: the ramp's own crossing time (Vref over the mid-ramp slope, from the pulse's start)
    * plus the comparator delay. Cref and Iref cancel here, so this checks the ramp's start, its
    * straightness and the pulse block's edges, not their values.
    let iref = ccal_f*slope
    let delay = t_trip$k - t_cross$k
    let expected = vref$k/slope + delay
    let err_ns = (width - expected)*1e9
    if abs(err_ns) gt worst
      let worst = abs(err_ns)
    end
    if delay gt delay_max
      let delay_max = delay
    end
    set w_$k = $&width
    let pulse_us = width*1e6
    let vref_mv = vref$k*1e3
    let iref_na = iref*1e9
    let delay_ns = delay*1e9
    let rest_uv = rest$k*1e6
    echo "pulse_us_$k = $&pulse_us"
    echo "count_$k = $&count"
    echo "vref_mv_$k = $&vref_mv"
    echo "iref_na_$k = $&iref_na"
    echo "delay_ns_$k = $&delay_ns"
    echo "rest_uv_$k = $&rest_uv"
    echo "current_change_pct_$k = $&change_pct"
    echo "ramp_start_mv_$k = $&start_mv"
    echo "pulse_error_ns_$k = $&err_ns"
  end
  let pulse_error_ns = worst
  let delay_ns = delay_max*1e9
  let repeat_ns = abs($w_1 - $w_2)*1e9
  let ready_us = t_ready*1e6
  echo "ready_us = $&ready_us"
end
echo "count_error = $&count_error"
echo "pulse_error_ns = $&pulse_error_ns"
echo "repeat_ns = $&repeat_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
