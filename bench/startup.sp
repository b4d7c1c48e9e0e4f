startup: Iref 5 us after a 1 us supply ramp, against the started circuit's own operating point
* notch_core with its next stages as loads (comparator-like tail of 10 unit copies into a diode
* nMOS, pMOS gates on vref and ramp, bgood into a kit cell on vddd); ramp_en held low by a source
* through 10 kohm. vdda ramps 0 -> {vdd} in 1 us; the transient runs to 40 us.
* Iref is read by a unit copy (drain at 0.4 V) through vpu.
* The reference Iref_op is a separate operating point (op at vdda = {vdd}, nodesets in the live
* state), not the transient's own end, so a generator that never starts fails.
* Prints iref_op_na iref_5us_na iref_40us_na settle_err_pct (100 if Iref_op < 10 nA),
* bgood_first_rise_us and bgood_last_rise_us (equal when bgood rises once, with no glitch during
* the supply ramp).
vdd vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vvd vddd 0 {vddd}
ven en0 0 0
ren en0 ramp_en 10k
xc vdda 0 ramp_en ramp vref vbp vbpc bgood notch_core
xlt ltm vbp vdda vdda sg13_lv_pmos w=20u l=4u ad=6p as=6p pd=40.6u ps=40.6u
xltc ltd vbpc ltm vdda sg13_lv_pmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u
xltn ltd ltd 0 0 sg13_lv_nmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
xli1 ltd vref ltd vdda sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xli2 ltd ramp ltd vdda sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xlb bgy bgood vddd 0 sg13g2_inv_1
xpu pum vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpuc pud vbpc pum vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
vpu pud 0 0.4
.options method=gear reltol=1e-4
* live-state guess for the reference op (the transient starts from vdda = 0, where the solution is unique)
.nodeset v(xc.vg4)=0.15 v(xc.vcn)=0.6 v(vbp)=0.7 v(xc.bgn)=1
.save i(vpu) v(bgood)
.control
tran 20n 40u
meas tran i5 find i(vpu) at=6u
meas tran i40 find i(vpu) at=40u
* bgood's rises, where it rises at all (a generator that never starts leaves it low: then the
* rise times print as -1 and settle_err_pct still judges the start)
set tbg1 = -1
set tbg = -1
let bgmax = vecmax(v(bgood))
if bgmax gt 0.6
  meas tran t_bg when v(bgood)=0.6 rise=last
  meas tran t_bg1 when v(bgood)=0.6 rise=1
  let t1 = t_bg1*1e6
  set tbg1 = $&t1
  let t1 = t_bg*1e6
  set tbg = $&t1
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
let bgood_last_rise_us = $tbg
echo "iref_op_na = $&iref_op_na"
echo "iref_5us_na = $&iref_5us_na"
echo "iref_40us_na = $&iref_40us_na"
echo "settle_err_pct = $&settle_err_pct"
let bgood_first_rise_us = $tbg1
echo "bgood_first_rise_us = $&bgood_first_rise_us"
echo "bgood_last_rise_us = $&bgood_last_rise_us"
.endc
.end
