startup: Iref 5 us after a 1 us supply ramp, against the started circuit's own operating point
.include $ROOT/netlist/notch_comp.sp
.include $ROOT/netlist/notch_wires.sp
vdd vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vvd vddd 0 {vddd}

* core and its next stage, the comparator, with the wires between them
xc vdda 0 ramp_en ramp vref ibp ibc bgood notch_core
xcomp vdda 0 ramp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xw 0 ramp vref ibp ibc ramp_en trip bgood cal trim0 trim1 trim2 trim3 trim4 start run notch_wires

* logic held in reset: ramp_en, run, start and cal low, trim at code 16 (kit buffers on vddd)
vlo lo 0 0
vhi hi 0 {vddd}
xben ramp_en lo vddd 0 sg13g2_buf_1
xbrun run lo vddd 0 sg13g2_buf_1
xbst start lo vddd 0 sg13g2_buf_1
xbcal cal lo vddd 0 sg13g2_buf_1
xbt0 trim0 lo vddd 0 sg13g2_buf_1
xbt1 trim1 lo vddd 0 sg13g2_buf_1
xbt2 trim2 lo vddd 0 sg13g2_buf_1
xbt3 trim3 lo vddd 0 sg13g2_buf_1
xbt4 trim4 hi vddd 0 sg13g2_buf_1
xlt trip_l trip vddd 0 sg13g2_inv_1
xlb bgood_l bgood vddd 0 sg13g2_inv_1

* probes: a unit copy of Iref on the core's mirror, one on the comparator's local bias
xpu pum xc.vbp vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xpuc pud xc.vbpc pum vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
vpu pud 0 0.4
xpc pcd ibp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
vpc pcd 0 0.4

.options method=gear reltol=1e-4
* live-state guess for the reference op (the transient starts from vdda = 0, where the solution is unique)
.nodeset v(xc.vg4)=0.15 v(xc.vcn)=0.6 v(xc.vbp)=0.7 v(xc.bgn)=1
.save i(vpu) i(vpc) v(bgood)
.control
tran 20n 40u
* Iref's start for the datasheet's plot, in this run's folder
wrdata startup_iref.txt i(vpu) v(bgood)
meas tran i5 find i(vpu) at=6u
meas tran i40 find i(vpu) at=40u
meas tran ic40 find i(vpc) at=40u

* bgood's rises, where it rises at all (a generator that never starts leaves it low: then the
* rise times print as -1 and settle_err_pct still judges the start)
set tbg1 = -1
set tbg = -1
set tcb = -1
let bgmax = vecmax(v(bgood))
if bgmax gt 0.6
  meas tran t_bg when v(bgood)=0.6 rise=last
  meas tran t_bg1 when v(bgood)=0.6 rise=1
  let t1 = t_bg1*1e6
  set tbg1 = $&t1
  let t1 = t_bg*1e6
  set tbg = $&t1
  * comparator's bias: last time its unit copy is 1% away from the end value, after bgood
  let ecb = abs(i(vpc)/ic40 - 1)
  meas tran t_cb when ecb=0.01 cross=last
  let t1 = (t_cb - t_bg)*1e6
  set tcb = $&t1
end
let t1 = i5
set i5 = $&t1
let t1 = i40
set i40 = $&t1

* the reference: the started circuit's own operating point at vdda = {vdd}
op
let iref_op = i(vpu)
let iref_op_na = iref_op*1e9
let iref_5us_na = $i5*1e9
let iref_40us_na = $i40*1e9
let e5 = abs($i5 - iref_op)
let e40 = abs($i40 - iref_op)
let settle_err_pct = 100*max(e5, e40)/iref_op
if iref_op < 10e-9
  let settle_err_pct = 100
end
echo "iref_op_na = $&iref_op_na"
echo "iref_5us_na = $&iref_5us_na"
echo "iref_40us_na = $&iref_40us_na"
echo "settle_err_pct = $&settle_err_pct"
let bgood_first_rise_us = $tbg1
let bgood_last_rise_us = $tbg
let comp_bias_us = $tcb
echo "bgood_first_rise_us = $&bgood_first_rise_us"
echo "bgood_last_rise_us = $&bgood_last_rise_us"
echo "comp_bias_us = $&comp_bias_us"
.endc
.end
