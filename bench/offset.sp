Notch-Thermo offset: comparator threshold before and after the start-up trim, logic in d_cosim
.include $ROOT/bench/logic_fixture.sp
* the logic: the Verilator build, as in the cross-condition offset bench. With the Icarus build the
* largest step had to stay at the d_cosim delay (10 ns; with 50 ns a slow sample's run reported a
* time reversal in the bridge near the end of the trim); this build has none, and at 50 ns the
* bench's 46 runs took 771 CPU-s in CI against 1,565 (figures within 0.6 uV)
.model lf_shim d_cosim simulation="$ROOT/build/rtl/notch_shim_vl.so" delay=10n
.include $ROOT/netlist/notch_wires.sp

vsa vdda 0 pwl(0 0 1u {vdd})
vsd vddd 0 {vddd}
* rst_n held low until 27 us: code 16, cal low
vrst rstn_a 0 pwl(0 0 27u 0 27.001u 1)
* the clock runs only while the logic trims (rst_n at 27 us, ready about 18.3 us later)
vclkrun clkrun_a 0 pwl(0 1 0.2u 1 0.201u 0 26.8u 0 26.801u 1 46.8u 1 46.801u 0)
aclkgate [clkrun_a] [clkrun] lf_abr1
vconv conv_a 0 0
* no conversion here: the flip-flop's pulse stays low, the ramp stays empty
vpulse pulse 0 0
vren ren 0 0

xcore vdda 0 ren ramp vref ibp ibc bgood notch_core
xcomp vdda 0 inp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xw 0 ramp vref ibp ibc ren trip bgood cal trim0 trim1 trim2 trim3 trim4 start run notch_wires

* inp = Vref + triangle through 10 kohm: 15 mV at 3 mV/us before the trim, 4 mV at 0.5 mV/us after
vtri trin 0 pwl(0 -15m 6u -15m 16u 15m 26u -15m 47u -4m 63u 4m 79u -4m)
einp inps trin vref 0 1
rinp inps inp 10k
* abstol and vntol tightened: with the defaults a conversion at slow, 80 C stopped on "timestep too small"
* cshunt: 100 aF from every node to ground. The kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
* KLU: a slow sample's run in 36 s instead of 49 s, the same figures to the printed digit (sample 3)
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 cshunt=1e-16 klu

.control
save v(vdda) v(trip) v(trin) v(ready) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
tran 20n 80u 0 50n
let n = length(time) - 1
let vh = 0.5*v(vdda)[n]

* trip's edges on each side of each triangle's peak (the delay after a peak belongs to its rising
* side); a side with more or fewer than one edge gives no threshold
let s = v(trip) gt vh
let m = length(s)
let ds = abs(s[1,m-1] - s[0,m-2])
let tt = time[1,m-1]
let e_u1 = floor(mean(ds*(tt gt 6u)*(tt le 16.3u))*length(ds) + 0.5)
let e_d1 = floor(mean(ds*(tt gt 16.3u)*(tt le 27u))*length(ds) + 0.5)
let e_u2 = floor(mean(ds*(tt gt 47u)*(tt le 63.3u))*length(ds) + 0.5)
let e_d2 = floor(mean(ds*(tt gt 63.3u)*(tt le 80u))*length(ds) + 0.5)
let hi1 = (e_u1 + e_d1 + abs(e_u1 - e_d1))/2
let hi2 = (e_u2 + e_d2 + abs(e_u2 - e_d2))/2
let lo1 = (e_u1 + e_d1 - abs(e_u1 - e_d1))/2
let lo2 = (e_u2 + e_d2 - abs(e_u2 - e_d2))/2
let edges_max = (hi1 + hi2 + abs(hi1 - hi2))/2
let edges_min = (lo1 + lo2 - abs(lo1 - lo2))/2
let single = (edges_max eq 1)*(edges_min eq 1)
echo "edges_max = $&edges_max"

* each threshold is the mean of the levels at the rise and at the fall, which cancels the delay;
* after the trim the last rise and the last fall, each the only one on its side
meas tran t_u1 when v(trip)=$&vh rise=1 td=6u
meas tran t_d1 when v(trip)=$&vh fall=1 td=6u
meas tran t_u2 when v(trip)=$&vh rise=last td=47u
meas tran t_d2 when v(trip)=$&vh fall=last td=47u
meas tran t_ready when v(ready)=0.5 rise=1
meas tran v_u1 find v(trin) at=$&t_u1
meas tran v_d1 find v(trin) at=$&t_d1
meas tran v_u2 find v(trin) at=$&t_u2
meas tran v_d2 find v(trin) at=$&t_d2
let trim_code = 0
let w = 1
foreach k 0 1 2 3 4
  let bk = v(tc$k)
  let trim_code = trim_code + w*(bk[n] gt 0.5)
  let w = 2*w
end
let before_mv = (v_u1 + v_d1)/2*1e3
let after_mv = (v_u2 + v_d2)/2*1e3
let ready_us = t_ready*1e6
if t_ready gt 46.8u
  let single = 0
  echo "ready did not rise while the clock ran: no thresholds"
end
if single
  echo "before_mv = $&before_mv"
  echo "after_mv = $&after_mv"
else
  echo "no thresholds: trip crossed $&edges_min to $&edges_max times on a side of a triangle's peak"
end
echo "trim_code = $&trim_code"
echo "ready_us = $&ready_us"
if trim_code ne 16
  if single
    let step_mv = (before_mv - after_mv)/(16 - trim_code)
    echo "step_mv = $&step_mv"
  end
end
.endc
.end
