Notch-Thermo comparator bench: thresholds, trim step, delay, decision time, headroom, current
.include $ROOT/netlist/notch_wires.sp

vsa vdda 0 {vdd}
vsc vddc 0 {vdd}
vsd vddd 0 {vddd}

* bias and inn from the core
vren ren 0 0
xcore vdda 0 ren ramp vref ibp ibc bgood notch_core
xw 0 ramp vref ibp ibc ren trip bgood cal trim0 trim1 trim2 trim3 trim4 0 0 notch_wires

* inp = Vref + vx through 1 kohm
vx xs 0 dc 0 pwl(0 -0.1 1 -0.1)
einp inps xs vref 0 1
rin inps inp 1k

* digital inputs through kit buffers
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

* the comparator on its own supply pin, trip into notch_pulse's input cell
xc vddc 0 inp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xl tl trip vddd 0 sg13g2_inv_1

* KLU: with the default solver the op at slow, 0 C (each threshold sweep starts from one) failed
* gmin and source stepping and its transient at node ibp after the comparator's bias changed
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12 klu

.control
set num_threads=1

* current with trip low
alter vx dc = -0.1
op
let idd_ua = -i(vsc)*1e6
echo "idd_ua = $&idd_ua"
let tmp = v(vdda)/2
set half = "$&tmp"
set vdl = "$&v(vddd)"
set vda = "$&v(vdda)"

* static thresholds in conversion: codes 16, 8, 24, 0, 31 at the corner's supply, then 8 and 24
* at 1.08 and 1.32 V; each threshold from a coarse and a fine DC sweep of vx
set runs = ( 16 8 24 0 31 8 24 8 24 )
set sups = ( 0 0 0 0 0 1.08 1.08 1.32 1.32 )
set k = 1
foreach c $runs
  set vv = $sups[$k]
  if $vv > 0
    alter vsa dc = $vv
    alter vsc dc = $vv
    let tmp = $vv/2
    set half = "$&tmp"
  end
  let cc = $c
  let b = 0
  repeat 5
    let lev = (cc - 2*floor(cc/2))*$vdl
    alter vt$&b dc = $&lev
    let cc = floor(cc/2)
    let b = b + 1
  end
  let vx1 = 999
  dc vx -0.03 0.03 0.2m
  meas dc vx1 when v(trip)=$half cross=1
  set vx1s = "$&vx1"
  let lo = vx1 - 0.4m
  let hi = vx1 + 0.4m
  let vx2 = 999
  dc vx $&lo $&hi 4u
  meas dc vx2 when v(trip)=$half cross=1
  let th = vx2*1e3
  if $vx1s > 1
    let th = 999
  end
  set th = "$&th"
  set th$k = $th
  if $vv > 0
    alter vx dc = $&vx2
    op
    let it = @n.xc.xtu0.nsg13_lv_pmos[ids]
    set it$k = "$&it"
  else
    set vth$c = $th
    echo "vth_mv_c$c = $th"
  end
  let kn = $k + 1
  set k = "$&kn"
end
alter vsa dc = $vda
alter vsc dc = $vda
let tmp = $vda/2
set half = "$&tmp"
let vos_mv = $vth16
let step_mv = ($vth24 - $vth8)/16
echo "vos_mv = $&vos_mv"
echo "step_mv = $&step_mv"
set stepv = "$&step_mv"
echo "range_lo_mv = $vth0"
echo "range_hi_mv = $vth31"

* headroom: tail copy current and step at 1.08 V against 1.32 V
let s108 = ($th7 - $th6)/16
let s132 = ($th9 - $th8)/16
let step_108_pct = s108/s132*100
let tail_108_pct = $it6/$it8*100
echo "step_108_mv = $&s108"
echo "step_132_mv = $&s132"
echo "step_108_pct = $&step_108_pct"
echo "tail_108_pct = $&tail_108_pct"

* back to code 16 at the threshold: operating point
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let lev = $vdl
alter vt4 dc = $&lev
let vth = $vth16/1000
alter vx dc = $&vth
op
let vsd_tail_mv = (v(vddc) - v(xc.ts1))*1e3
let vsd_pair_mv = (v(xc.ts1) - v(xc.d1))*1e3
let inn_mv = v(vref)*1e3
echo "inn_mv = $&inn_mv"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsd_pair_mv = $&vsd_pair_mv"

* cal shift: o1 with cal = 1 (both gates on inn), then the conversion input that gives that o1;
* taken at the code nearest balance (cal_code) so that o1 stays on its linear part
let stq = $stepv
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
let lo = ($vth16 - 30)/1000
let hi = ($vth16 + 30)/1000
let vz1 = 999
dc vx $&lo $&hi 0.2m
meas dc vz1 when v(trip)=$half cross=1
let lo = vz1 - 0.4m
let hi = vz1 + 0.4m
let vz2 = 999
dc vx $&lo $&hi 4u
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
let vq = 999
dc vx $&lo $&hi 2u
meas dc vq when v(xc.o1)=$o1c cross=1
let calshift_mv = -vq*1e3
let vth_cal_mv = $vthq*1e3 + calshift_mv
echo "cal_code = $calcode"
echo "calshift_mv = $&calshift_mv"
echo "vth_cal_mv = $&vth_cal_mv"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
let lev = $vdl
alter vt4 dc = $&lev

* delay: the slowest ramp, 30 mV/us (Iref/Cref at ss, 0 C), from 60 mV below Vref, at the corner's
* supply, 1.08 and 1.32 V; from the crossing of the static threshold to trip at vdda/2
let vth = $vth16/1000
set vthx = "$&vth"
alter @vx[pwl] = [ 0 -0.06 0.2u -0.06 4.2u 0.06 ]
set vlist = ( 0 1.08 1.32 )
foreach vv $vlist
  if $vv > 0
    alter vsa dc = $vv
    alter vsc dc = $vv
    let tmp = $vv/2
    set half = "$&tmp"
  end
  let tx = 999
  let tt = 999
  tran 1n 2.6u 0 5n
  meas tran tx when v(xs)=$vthx cross=1
  meas tran tt when v(trip)=$half rise=1
  let d = (tt - tx)*1e9
  if tt > 1
    let d = 999
  end
  set dl$vv = "$&d"
  destroy all
end
alter vsa dc = $vda
alter vsc dc = $vda
let tmp = $vda/2
set half = "$&tmp"
let ddelay_ns = abs($dl1.08 - $dl1.32)
echo "delay_ns = $dl0"
echo "delay_108_ns = $dl1.08"
echo "delay_132_ns = $dl1.32"
echo "ddelay_ns = $&ddelay_ns"

* decision at 0.2 mV overdrive from a saturated output (20 mV beyond), rising and falling
let vth = $vthx
let v1 = vth - 20m
let v2 = vth + 0.2m
alter @vx[pwl] = [ 0 $&v1 1u $&v1 1.01u $&v2 6u $&v2 ]
let tr = 999
tran 2n 6u 0 10n
meas tran tr when v(trip)=$half rise=1
let dr = tr*1e6 - 1.01
set dru = "$&dr"
destroy all
let vth = $vthx
let v1 = vth + 20m
let v2 = vth - 0.2m
alter @vx[pwl] = [ 0 $&v1 1u $&v1 1.01u $&v2 6u $&v2 ]
let tf = 999
tran 2n 6u 0 10n
meas tran tf when v(trip)=$half fall=1
let decide_fall_us = tf*1e6 - 1.01
let decide_rise_us = $dru
echo "decide_rise_us = $&decide_rise_us"
echo "decide_fall_us = $&decide_fall_us"
let decide_us = max(decide_rise_us, decide_fall_us)
echo "decide_us = $&decide_us"
.endc
.end
