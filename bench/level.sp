level: vdda at which bgood rises and falls, slow supply ramp up and down, comparator current there
.include $ROOT/netlist/notch_comp.sp
.include $ROOT/netlist/notch_wires.sp
vdd vdda 0 pwl(0 0 20u 0.5 220u 1.32 420u 0.5)
vvd vddd 0 {vddd}

* core and its next stage, the comparator on its own branch of vdda (vcc reads its current)
xc vdda 0 ramp_en ramp vref ibp ibc bgood notch_core
vcc vdda vddc 0
xcomp vddc 0 ramp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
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

.options method=gear reltol=1e-4
.save v(bgood) v(vdda) i(vcc)
.control
tran 50n 420u 0 50n
* the first rise during the slow ramp, after the supply has passed 0.73 V (a glitch as the
* generator wakes is the startup bench's subject)
meas tran t_r when v(bgood)=0.5 rise=1 td=30u
meas tran t_f when v(bgood)=0.5 fall=1 td=220u
meas tran icc_on find i(vcc) at=t_r
meas tran icc_full find i(vcc) at=161.46u
let von = 0.5 + (t_r - 20u)/200u*0.82
let voff = 1.32 - (t_f - 220u)/200u*0.82
let hyst_mv = (von - voff)*1e3
let comp_current_at_on_pct = 100*icc_on/icc_full
echo "von = $&von"
echo "voff = $&voff"
echo "hyst_mv = $&hyst_mv"
echo "comp_current_at_on_pct = $&comp_current_at_on_pct"
.endc
.end
