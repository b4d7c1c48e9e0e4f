Notch-Thermo system: the whole IP with its logic through d_cosim, power-up, trim, two conversions
* vdda rises 0 -> {vdd} in 1 us with vddd up; rst_n rises at 2 us (port rule: after vdda has
* reached 1.08 V); conv is held high from power-up (DR-2), so the logic must trim, raise ready and
* convert twice back to back by itself. The host counter (in the shim) counts clock edges while
* the pulse is high and latches its count when the pulse falls.
* count_error: the larger of |host count - pulse width / 10 ns| over the two conversions; 9999
* unless ready rose, error stayed low and both conversions gave a pulse (a failed trim, a lost
* start or no pulse at all must not pass).
.include $ROOT/netlist/notch_analog.sp
.include $ROOT/bench/logic_fixture.sp

vsa vdda 0 pwl(0 0 1u {vdd})
vsd vddd 0 {vddd}
vrst rstn_a 0 pwl(0 0 2u 0 2.001u 1)
vconv conv_a 0 1

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog
* abstol and vntol tightened: with the defaults a conversion at slow, 80 C stopped on "timestep too small"
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
save v(pulse) v(ready) v(err) v(cal) v(run) v(start) v(vddd)
+ v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
+ v(hc11) v(hc10) v(hc9) v(hc8) v(hc7) v(hc6) v(hc5) v(hc4)
+ v(hc3) v(hc2) v(hc1) v(hc0) v(nc3) v(nc2) v(nc1) v(nc0)
tran 20n 62u 0 10n
let n = length(time) - 1
* read-outs at the end of the run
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
let eb = v(err)
let error_seen = vecmax(v(err)) gt 0.5
echo "nconv = $&nconv"
echo "trim_code = $&trim_code"
echo "error_seen = $&error_seen"
let count_error = 9999
if ready_seen & (error_seen eq 0) & (nconv ge 2)
  let vh = 0.5*v(vddd)[0]
  meas tran t_ready when v(ready)=0.5 rise=1
  meas tran t_p1r when v(pulse)=$&vh rise=1
  meas tran t_p1f when v(pulse)=$&vh fall=1
  meas tran t_p2r when v(pulse)=$&vh rise=2
  meas tran t_p2f when v(pulse)=$&vh fall=2
  * each conversion's count is latched a few clocks after its pulse falls (synchroniser, then
  * the d_cosim delay): read it 200 ns after the fall, before the next pulse can end
  let ta = t_p1f + 200n
  let tb = t_p2f + 200n
  let count1 = 0
  let count = 0
  let w = 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran ca_$k find v(hc$k) at=$&ta
    meas tran cb_$k find v(hc$k) at=$&tb
    let count1 = count1 + w*(ca_$k gt 0.5)
    let count = count + w*(cb_$k gt 0.5)
    let w = 2*w
  end
  let ready_us = t_ready*1e6
  let pulse1_us = (t_p1f - t_p1r)*1e6
  let pulse_us = (t_p2f - t_p2r)*1e6
  let e1 = abs(count1 - pulse1_us*100)
  let e2 = abs(count - pulse_us*100)
  let count_error = e1
  if e2 gt e1
    let count_error = e2
  end
  echo "ready_us = $&ready_us"
  echo "pulse1_us = $&pulse1_us"
  echo "count1 = $&count1"
  echo "pulse_us = $&pulse_us"
  echo "count = $&count"
end
echo "count_error = $&count_error"
.endc
.end
