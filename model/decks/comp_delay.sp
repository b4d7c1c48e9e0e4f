model block run: the comparator's delay at the ramp's slope, and the ramp's start after the pulse rises
* The comparator's + input is a ramp from 0 V at the start edge: the measured net current into the
* measured node capacitance less the comparator's own input, so that its kickback moves the input
* as it moves Cref. The pulse block is its next stage and sets ramp_en, which starts the core's own
* ramp (on its own node) for the start delay.
* the supply ramps as on the whole IP (an operating point with a held supply is not found at
* every corner), and the conversion starts once the core has settled
vdd vdda 0 pwl(0 0 1u {vdd})
vvd vddd 0 {vddd}
.param t_run = 12u t_start = 12.1u t_end = @t_end@
vrun runi 0 pwl(0 0 {t_run} 0 {t_run+1n} {vddd})
vst starti 0 pwl(0 0 {t_start} 0 {t_start+1n} {vddd} {t_start+10n} {vddd} {t_start+11n} 0)
vlo lo 0 0
vhi hi 0 {vddd}
* Kit cells and blocks in the order of the whole IP's conversion bench (eight input buffers, the
* core, the comparator, the pulse block, three load inverters), so that a mismatch sample draws the
* same devices here as there.
xbrun run runi vddd 0 sg13g2_buf_1
xbst start starti vddd 0 sg13g2_buf_1
xbcal cal lo vddd 0 sg13g2_buf_1
xbt0 trim0 lo vddd 0 sg13g2_buf_1
xbt1 trim1 lo vddd 0 sg13g2_buf_1
xbt2 trim2 lo vddd 0 sg13g2_buf_1
xbt3 trim3 lo vddd 0 sg13g2_buf_1
xbt4 trim4 hi vddd 0 sg13g2_buf_1
xcore vdda 0 ramp_en rampc vref ibp ibc bgood notch_core
xcomp vdda 0 inp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xpulse vddd 0 start run trip pulse ramp_en notch_pulse
xw 0 inp vref ibp ibc ramp_en trip bgood cal trim0 trim1 trim2 trim3 trim4 start run notch_wires
cwc rampc 0 10f
xlp pulse_l pulse vddd 0 sg13g2_inv_1
xlt trip_l trip vddd 0 sg13g2_inv_1
xlb bgood_l bgood vddd 0 sg13g2_inv_1
cwp pulse 0 20f
cwt trip 0 20f
cwb bgood 0 20f
* the ramp seen by the comparator: held at 0 V until the start edge, then the measured current into
* the measured capacitance
ir 0 inp pwl(0 0 {t_start} 0 {t_start+1n} @i_ramp@)
cr inp 0 @c_bench@
* the bench's reset of that cap, opened at the start edge as the core's own switch opens
vrs rs 0 pwl(0 1 {t_start} 1 {t_start+1n} 0)
srs inp 0 rs 0 swrs
.model swrs sw vt=0.5 vh=0.1 ron=100 roff=1e13
* trtol=1 for crossing times that do not move with the step (as the conversion fixture)
* cshunt: 100 aF from every node to ground, as in the benches (the kit cells' inner nodes have none)
.options method=gear reltol=1e-4 rshunt=1e12 trtol=1 cshunt=1e-16
.control
option temp=@temp@
save v(inp) v(vref) v(pulse) v(rampc) v(start)
tran @t_step@ @t_end@
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
let dv = v(inp) - v(vref)
* the ramp meeting Vref after the pulse rose: from the start, while vdda came up, inp and vref
* both near 0 V crossed each other (slow, 100 C, the extracted core's mismatch sample 1 in the
* model's records: t_x at the start, Vref 1 nV, delay 21.7 us)
meas tran t_x when dv=0 rise=1 td=$&t_pr
* start delay: the core's ramp extrapolated back to 0 V from 20 and 80 mV
meas tran t20 when v(rampc)=0.02 rise=1
meas tran t80 when v(rampc)=0.08 rise=1
let t_on = t20 - 0.02*(t80 - t20)/0.06 - t_pr
meas tran vref_x find v(vref) at=t_x
let t_d = t_pf - t_x
echo "t_pr_s = $&t_pr"
echo "t_d_s = $&t_d"
echo "t_on_s = $&t_on"
echo "vref_x_v = $&vref_x"
.endc
.end
