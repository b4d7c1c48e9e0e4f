Notch-Thermo comparator bench: delay, decision time, trim step, offset at mid code, current
* notch_comp with a bench-side Iref copy on vbp/vbpc, inn = 250 mV, the ramp on inp; digital
* inputs from {vddd} through kit buffers; trip loaded with one kit inverter on vddd.
* Prints: idd_ua (quiescent, trip low), vth_mv_c16/8/24/0/31 (static thresholds, DC sweeps), vos_mv
* (code 16, conversion), step_mv ((vth24 - vth8)/16), range_lo_mv / range_hi_mv (codes 0 and 31),
* calshift_mv (threshold with cal = 1 minus with cal = 0, expected -step/2; in cal the pair's gates
* are both on inn, so the cal threshold is read as the conversion input that puts o1 where it sits in
* cal; at code 16, or at the code nearest balance, cal_code, where mismatch moves code 16 away), delay_ns (40 mV/us ramp, from the crossing of the static threshold to trip
* at vdda/2; delay_raw_ns from the crossing of inn), ddelay_ns (|delay(1.08 V) - delay(1.32 V)|),
* decide_us (0.2 mV beyond the static threshold, from a saturated output, worse edge), and for the
* input range at inn = 0.40 V and 0.05 V (code 16): vos_mv_inn400, delay_ns_inn400, vos_mv_inn50,
* delay_ns_inn50 and the pair's drain-source room vsd_pair_mv_inn400/50 (ts - d1 at the threshold).
* A failed threshold or delay measurement prints a sentinel of 999; a failed vq is reported by signoff.

* ---- supplies ----
vsa vdda 0 {vdd}
vsb vddb 0 {vdd}
vsd vddd 0 {vddd}

* ---- bench bias: 150 nA into a diode-connected unit pair; vbpc from a long diode (bench side) ----
xbu bx vbp vddb vddb sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbc vbp vbpc bx vddb sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
ib vbp 0 150n
xbk vbpc vbpc vddb vddb sg13_lv_pmos w=0.3u l=10u ad=0.09p as=0.09p pd=1.2u ps=1.2u
ik vbpc 0 150n

* ---- analog inputs through source impedances: Vref 250 mV, the ramp ----
vref vrs 0 0.25
rref vrs inn 20k
cref inn 0 1p
vin vis 0 pwl(0 0.15 1 0.15)
rin vis inp 1k

* ---- digital inputs: vddd-level sources through kit buffers on vddd ----
vc cs 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
xbcal cal cs vddd 0 sg13g2_buf_1
xbt0 trim0 t0s vddd 0 sg13g2_buf_1
xbt1 trim1 t1s vddd 0 sg13g2_buf_1
xbt2 trim2 t2s vddd 0 sg13g2_buf_1
xbt3 trim3 t3s vddd 0 sg13g2_buf_1
xbt4 trim4 t4s vddd 0 sg13g2_buf_1

* ---- the comparator and its load: one kit cell input on vddd ----
xc vdda 0 inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbpc trip notch_comp
xl tl trip vddd 0 sg13g2_inv_1

.options method=gear reltol=1e-4 noinit
.control
set num_threads=1
* supply levels and the quiescent current (inp 100 mV below inn, trip low)
op
let idd_ua = -i(vsa)*1e6
echo "idd_ua = $&idd_ua"
set half = "$&v(vdda)"
let tmp = v(vdda)/2
set half = "$&tmp"
set vdl = "$&v(vddd)"
set vda = "$&v(vdda)"
set inn0 = "$&v(inn)"

* ---- static thresholds (DC sweep of inp: no dynamic lag); codes 16, 8, 24 in conversion ----
set codes = ( 16 8 24 0 31 )
set k = 0
foreach c $codes
  let cc = $c
  let b = 0
  repeat 5
    let lev = (cc - 2*floor(cc/2))*$vdl
    alter vt$&b dc = $&lev
    let cc = floor(cc/2)
    let b = b + 1
  end
  let lo = $inn0 - 0.03
  let hi = $inn0 + 0.03
  let vx1 = 999
  dc vin $&lo $&hi 0.2m
  meas dc vx1 when v(trip)=$half cross=1
  set vx1s = "$&vx1"
  let lo = vx1 - 0.4m
  let hi = vx1 + 0.4m
  let vx2 = 999
  dc vin $&lo $&hi 4u
  meas dc vx2 when v(trip)=$half cross=1
  let th = (vx2 - $inn0)*1e3
  if $vx1s > 10
    let th = 999
  end
  set vth$c = "$&th"
  echo "vth_mv_c$c = $&th"
end
let vos_mv = $vth16
let step_mv = ($vth24 - $vth8)/16
let range_lo_mv = $vth0
let range_hi_mv = $vth31
echo "vos_mv = $&vos_mv"
echo "step_mv = $&step_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"

* ---- back to code 16 (conversion) for the transients ----
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let lev = $vdl
alter vt4 dc = $&lev

let tmp = $inn0 + $vth16/1000
set vthabs = "$&tmp"

* ---- cal shift: o1 with cal = 1 (gates both on inn), then the conversion input giving that o1 ----
* taken at code 16, or, where mismatch puts code 16 more than half a step off, at the code nearest the
* balance (cal_code), so that o1 in cal stays on its linear part; the code goes back to 16 after it.
let stq = ($vth24 - $vth8)/16
let cq = 16 - floor($vth16/stq + 0.5)
if cq < 0
  let cq = 0
end
if cq > 31
  let cq = 31
end
set calcode = "$&cq"
let cc = cq
let b = 0
repeat 5
  let lev = (cc - 2*floor(cc/2))*$vdl
  alter vt$&b dc = $&lev
  let cc = floor(cc/2)
  let b = b + 1
end
let lo = $vthabs - 0.03
let hi = $vthabs + 0.03
dc vin $&lo $&hi 0.2m
meas dc vz1 when v(trip)=$half cross=1
let lo = vz1 - 0.4m
let hi = vz1 + 0.4m
dc vin $&lo $&hi 4u
meas dc vz2 when v(trip)=$half cross=1
set vthq = "$&vz2"
let lev = $vdl
alter vc dc = $&lev
op
let o1cal = v(xc.o1)
set o1c = "$&o1cal"
alter vc dc = 0
let lo = $vthq - 3m
let hi = $vthq + 3m
dc vin $&lo $&hi 2u
meas dc vq when v(xc.o1)=$o1c cross=1
let calshift_mv = ($inn0 - vq)*1e3
let vth_cal_mv = ($vthq - $inn0)*1e3 + calshift_mv
echo "cal_code = $calcode"
echo "o1_cal_v = $o1c"
echo "calshift_mv = $&calshift_mv"
echo "vth_cal_mv = $&vth_cal_mv"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let lev = $vdl
alter vt4 dc = $&lev
* ---- delay: ramp of 40 mV/us from 150 mV (saturated low) through inn, at vdda = corner, 1.08, 1.32 ----
* the ramp crosses inn at 0.2 us + 100 mV / 40 mV/us = 2.7 us
alter @vin[pwl] = [ 0 0.15 0.2u 0.15 3.2u 0.27 ]
set vlist = ( 0 1.08 1.32 )
foreach vv $vlist
  if $vv > 0
    alter vsa dc = $vv
    alter vsb dc = $vv
    let tmp = $vv/2
    set half = "$&tmp"
  end
  let tx = 999
  let tx0 = 999
  let tt = 999
  tran 1n 3.2u 0 5n
  meas tran tx when v(inp)=$vthabs cross=1
  meas tran tx0 when v(inp)=$inn0 cross=1
  meas tran tt when v(trip)=$half rise=1
  let d = (tt - tx)*1e9
  set dl$vv = "$&d"
  let d0 = (tt - tx0)*1e9
  set dr$vv = "$&d0"
  destroy all
end
alter vsa dc = $vda
alter vsb dc = $vda
let tmp = $vda/2
set half = "$&tmp"
let delay_ns = $dl0
let ddelay_ns = abs($dl1.08 - $dl1.32)
echo "delay_ns = $&delay_ns"
echo "delay_raw_ns = $dr0"
echo "delay_108_ns = $dl1.08"
echo "delay_132_ns = $dl1.32"
echo "ddelay_ns = $&ddelay_ns"

* ---- decision at 0.2 mV overdrive from a saturated output (code 16, conversion) ----
* rising: inp held 20 mV below the threshold, stepped (10 ns edge) to 0.2 mV above it
let vth = $inn0 + $vth16/1000
let v1 = vth - 20m
let v2 = vth + 0.2m
alter @vin[pwl] = [ 0 $&v1 1u $&v1 1.01u $&v2 6u $&v2 ]
let tr = 999
tran 2n 6u 0 10n
meas tran tr when v(trip)=$half rise=1
let decide_rise_us = tr*1e6 - 1.01
set dru = "$&decide_rise_us"
destroy all
* falling: from 20 mV above to 0.2 mV below
let v1 = vth + 20m
let v2 = vth - 0.2m
alter @vin[pwl] = [ 0 $&v1 1u $&v1 1.01u $&v2 6u $&v2 ]
let tf = 999
tran 2n 6u 0 10n
meas tran tf when v(trip)=$half fall=1
let decide_fall_us = tf*1e6 - 1.01
let decide_rise_us = $dru
echo "decide_rise_us = $&decide_rise_us"
echo "decide_fall_us = $&decide_fall_us"
let decide_us = max(decide_rise_us, decide_fall_us)
echo "decide_us = $&decide_us"

* ---- input range: threshold and delay at code 16 with inn = 0.40 V and 0.05 V (vdda = corner) ----
set innlist = ( 400 50 )
foreach iv $innlist
  let vinn = $iv/1000
  set vn = "$&vinn"
  alter vref dc = $vn
  let lo = $vn - 0.03
  let hi = $vn + 0.03
  let vy1 = 999
  dc vin $&lo $&hi 0.2m
  meas dc vy1 when v(trip)=$half cross=1
  set vy1s = "$&vy1"
  let lo = vy1 - 0.4m
  let hi = vy1 + 0.4m
  let vy2 = 999
  dc vin $&lo $&hi 4u
  meas dc vy2 when v(trip)=$half cross=1
  let th = (vy2 - $vn)*1e3
  if $vy1s > 10
    let th = 999
  end
  echo "vos_mv_inn$iv = $&th"
  set vthh = "$&vy2"
  let vinq = vy2
  alter @vin[pwl] = [ 0 $&vinq 1 $&vinq ]
  op
  let vsd = (v(xc.ts) - v(xc.d1))*1e3
  echo "vsd_pair_mv_inn$iv = $&vsd"
  let v0 = $vn - 0.1
  if v0 < 0
    let v0 = 0
  end
  let v1 = v0 + 0.12
  set v0s = "$&v0"
  set v1s = "$&v1"
  alter @vin[pwl] = [ 0 $v0s 0.2u $v0s 3.2u $v1s ]
  let tx = 999
  let tt = 999
  tran 1n 3.2u 0 5n
  meas tran tx when v(inp)=$vthh cross=1
  meas tran tt when v(trip)=$half rise=1
  let d = (tt - tx)*1e9
  if tt > 10
    let d = 999
  end
  echo "delay_ns_inn$iv = $&d"
  destroy all
end
.endc
.end
