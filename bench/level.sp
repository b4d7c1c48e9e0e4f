level: vdda at which bgood rises and falls, and the comparator's threshold from there up to 1.32 V
.include $ROOT/netlist/notch_comp.sp
.include $ROOT/netlist/notch_wires.sp
vdd vdda 0 dc {vdd} pwl(0 0 20u 0.4 250u 1.32 480u 0.4)
vvd vddd 0 {vddd}

* core and its next stage, the comparator on its own branch of vdda (vcc reads its current); the
* comparator's + input comes from the bench through 10 kohm: 0 V on the supply ramp, as the empty
* ramp holds it (a sample's rise moved from 1.032 V to 0.959 V with it 100 mV below Vref), then
* Vref plus the triangle
xc vdda 0 ramp_en ramp vref ibp ibc bgood notch_core
vcc vdda vddc 0
xcomp vddc 0 inp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
vtri tri 0 pwl(0 0 1 0)
vgref gref 0 pwl(0 0 1 0)
binp inps 0 v = v(tri) + v(gref)*v(vref)
rin inps inp 10k
xw 0 inp vref ibp ibc ramp_en trip bgood cal trim0 trim1 trim2 trim3 trim4 start run notch_wires

* logic held in reset: ramp_en, run, start and cal low; trim at code 16 on the supply ramp, then
* codes 0, 16 and 31 from the control section (kit buffers on vddd)
vlo lo 0 0
xben ramp_en lo vddd 0 sg13g2_buf_1
xbrun run lo vddd 0 sg13g2_buf_1
xbst start lo vddd 0 sg13g2_buf_1
xbcal cal lo vddd 0 sg13g2_buf_1
vtl tl 0 pwl(0 0 1 0)
vth th 0 pwl(0 {vddd} 1 {vddd})
xbt0 trim0 tl vddd 0 sg13g2_buf_1
xbt1 trim1 tl vddd 0 sg13g2_buf_1
xbt2 trim2 tl vddd 0 sg13g2_buf_1
xbt3 trim3 tl vddd 0 sg13g2_buf_1
xbt4 trim4 th vddd 0 sg13g2_buf_1
xlt trip_l trip vddd 0 sg13g2_inv_1
xlb bgood_l bgood vddd 0 sg13g2_inv_1

* cshunt: the kit cells' inner nodes carry no capacitance of
* their own, and where an edge kicked one held at a rail the step fell to 1e-20 s ('timestep too small')
* KLU, trtol=1 and 1 fF from every node: with 100 aF and the default solver 8 of 30 slow mismatch
* samples stopped on 'timestep too small' at the core's level node low, where bgood's feedback flips
* it or the supply's ramp ends (trtol=1 mended one, KLU two more; one stopped with KLU until 1 fF)
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15 trtol=1 klu
* a start from bgood high (a port, there under any layout), as the rise's mismatch samples were
* first run with
.nodeset v(bgood)={vdd}
.save v(bgood) v(vdda) i(vcc) v(trip) v(tri) v(vddd)
* rise_only = 1: the way up alone, for the mismatch samples of the rise
* trim_only = 1: the way up to the rise, then the thresholds, for the mismatch samples of the trim
* fall_only = 1: up to 1.2 V in 30 us, then down at the full run's slope (4 mV/us) to 0.9 V, for
* the mismatch samples of the fall (about 1.00 V at slow, 0 C, as the full run's)
.param rise_only = 0 trim_only = 0 fall_only = 0
.csparam rise_only_c = {rise_only}
.csparam trim_only_c = {trim_only}
.csparam fall_only_c = {fall_only}
.control
if rise_only_c > 0.5
  tran 50n 250u 0 50n
  meas tran t_r when v(bgood)=0.5 rise=last
  let von = 0.4 + (t_r - 20u)/230u*0.92
  echo "von = $&von"
  quit 0
end
if fall_only_c > 0.5
  alter @vdd[pwl] = [ 0 0 20u 0.4 30u 1.2 40u 1.2 115u 0.9 ]
  tran 50n 115u 0 50n
  * bgood high at 1.2 V before the way down, then its last fall
  meas tran bg_top find v(bgood) at=39u
  if bg_top lt 0.9*1.2
    echo "bgood low at 1.2 V before the way down: no fall level"
    quit 0
  end
  meas tran t_f when v(bgood)=0.5 fall=last
  let voff = 1.2 - (t_f - 40u)/75u*0.3
  echo "voff = $&voff"
  quit 0
end
* the largest step of the thresholds' runs. With 200 ns three of 30 slow mismatch samples stop on
* 'timestep too small' at the core's node low; 50 ns mended those three but stopped six others, at
* 25 s more a run (design failures)
set h_max = 200n
if trim_only_c > 0.5
  * the way up, stopped at bgood's rise. bgood follows vdda below 0.3 V, under 0.5 V: a crossing
  * of 0.5 V below 0.6 V is no rise
  stop when v(bgood) > 0.5
  tran 50n 250u 0 $h_max
  delete all
  let n = length(time) - 1
  let t_stop = time[n]
  let v_stop = v(vdda)[n]
  if (t_stop gt 0.000249) + (v_stop lt 0.6)
    echo "bgood did not rise on the way up to 1.32 V, or rose below 0.6 V: no thresholds"
    quit 0
  end
  meas tran t_r when v(bgood)=0.5 rise=1
else
  tran 50n 480u 0 50n
  * the last rise on the way up and the last fall on the way down
  meas tran t_r when v(bgood)=0.5 rise=last
  meas tran t_f when v(bgood)=0.5 fall=last
  meas tran icc_on find i(vcc) at=t_r
  meas tran icc_full find i(vcc) at=196u
  let voff = 1.32 - (t_f - 250u)/230u*0.92
  let comp_current_at_on_pct = 100*icc_on/icc_full
  echo "voff = $&voff"
  echo "comp_current_at_on_pct = $&comp_current_at_on_pct"
end
let von = 0.4 + (t_r - 20u)/230u*0.92
echo "von = $&von"
if trim_only_c < 0.5
  let hyst_mv = (von - voff)*1e3
  echo "hyst_mv = $&hyst_mv"
end
set v_on = $&von
let t1 = v(vddd)[0]
set vdd_d = $&t1

* Thresholds at codes 0, 16 and 31 at the rise, at 1.2 V and at 1.32 V, from triangles on the +
* input as the offset bench takes them (no operating points). Each pass is a run of its own: up to
* the rise's vdda (0.4 V at 20 us, then about 20 mV/us: a 20 us ramp from 0 V stalled at node ibp
* with a 400 ns largest step) and 8 us there for bgood and the comparator's bias, then the triangles. A
* coarse pass at the rise (Vref +-40 mV at 20 mV/us) centres the fine one (+-2 mV at 0.4 mV/us).
* A threshold is the mean of the input at trip's first rise after the triangle's foot and its
* first fall after the peak, which cancels the comparator's delay; trip must be high at the peak
* and low at the end, and in the fine pass hold its level through the last quarter of each side
* (at the rise's low supply it rings just past its threshold). Only strings cross from one run's
* plot to the next.
set c0 = 0
set c16 = 0
set c31 = 0
foreach p 1 2
  if $p eq 1
    set supplies = ( $v_on )
    let a_tri = 0.04
    let s_tri = 20e3
  else
    set supplies = ( $v_on 1.2 1.32 )
    let a_tri = 0.002
    let s_tri = 400
  end
  * the schedule as PWL lists (vdda, the triangle, the code bits) and each triangle's times
  set pv = ( 0 0 20u 0.4 50u $v_on )
  set pt = ( 0 0 50u 0 51u -0.1 )
  set pl = ( 0 0 )
  set ph = ( 0 $vdd_d )
  set wu = ( )
  set wp = ( )
  set we = ( )
  set bl0 = 0
  set bh0 = $vdd_d
  let tc = 58u
  let vprev = $v_on
  let tprev = -0.1
  let k = 0
  foreach supply $supplies
    let k = k + 1
    if k gt 1
      * 5 us to the next supply, 5 us to settle
      let ta = tc + 5u
      set pv = ( $pv $&tc $&vprev $&ta $supply )
      let tc = tc + 10u
    end
    let vprev = $supply
    foreach code 0 16 31
      * the code steps at tc in 200 ns, the input moves to the triangle's foot in 1 us and
      * settles for 2 us
      set cen = $c0
      set bl = 0
      set bh = 0
      if $code eq 16
        set cen = $c16
        set bh = $vdd_d
      end
      if $code eq 31
        set cen = $c31
        set bl = $vdd_d
        set bh = $vdd_d
      end
      let t1 = tc + 200n
      set pl = ( $pl $&tc $bl0 $&t1 $bl )
      set ph = ( $ph $&tc $bh0 $&t1 $bh )
      set bl0 = $bl
      set bh0 = $bh
      let lo = $cen - a_tri
      let hi = $cen + a_tri
      let t1 = tc + 1u
      let tu = tc + 3u
      let tp = tu + 2*a_tri/s_tri
      let te = tp + 2*a_tri/s_tri
      set pt = ( $pt $&tc $&tprev $&t1 $&lo $&tu $&lo $&tp $&hi $&te $&lo )
      set wu = ( $wu $&tu )
      set wp = ( $wp $&tp )
      set we = ( $we $&te )
      let tprev = lo
      let tc = te + 0.5u
    end
  end
  alter @vdd[pwl] = [ $pv $&tc $&vprev ]
  alter @vtri[pwl] = [ $pt ]
  alter @vtl[pwl] = [ $pl ]
  alter @vth[pwl] = [ $ph ]
  alter @vgref[pwl] = [ 0 0 50u 0 51u 1 ]
  set t_end = $&tc
  tran 50n $t_end 0 $h_max
  * an aborted run stops short (or leaves the previous run's plot current): its end must be this run's
  let t1 = time[length(time) - 1]
  if (t1 lt $t_end*0.9999) + (t1 gt $t_end*1.0001)
    echo "pass $p did not reach its end ($&t1 s against $t_end s): no thresholds"
    quit 0
  end

  * bgood high at the rise's vdda before the first triangle
  meas tran bg_on find v(bgood) at=57.9u
  if bg_on lt 0.9*$v_on
    echo "bgood low at the rise's vdda, 8 us after the ramp: no thresholds"
    quit 0
  end
  * trip's edges on each side of each triangle's peak
  let s = v(trip) gt 0.5*v(vdda)
  let m = length(s)
  let ds = abs(s[1,m-1] - s[0,m-2])
  let tt = time[1,m-1]
  let thv = vector($#wu)
  let i = 0
  while i lt $#wu
    let i = i + 1
    let tu = $wu[$&i]
    let tp = $wp[$&i]
    let te = $we[$&i]
    let e_up = floor(mean(ds*(tt gt tu)*(tt le tp))*length(ds) + 0.5)
    let e_down = floor(mean(ds*(tt gt tp)*(tt le te))*length(ds) + 0.5)
    let e_late = 0
    if $p eq 2
      let tq = tu + 0.75*(tp - tu)
      let tr = tp + 0.75*(te - tp)
      let e_late = floor(mean(ds*(tt gt tq)*(tt le tp))*length(ds) + 0.5)
      let e_late = e_late + floor(mean(ds*(tt gt tr)*(tt le te))*length(ds) + 0.5)
    end
    meas tran s_peak find v(trip) at=$&tp
    meas tran s_foot find v(trip) at=$&te
    meas tran v_dd find v(vdda) at=$&tp
    let ok = (e_up ge 1)*(e_down ge 1)*(e_late eq 0)*(s_peak gt 0.5*v_dd)*(s_foot lt 0.5*v_dd)
    if ok lt 0.5
      echo "pass $p, triangle $&i: trip crossed $&e_up times up and $&e_down times down, $&e_late in the last quarters"
      quit 0
    end
    let vh = 0.5*v_dd
    meas tran t_u when v(trip)=$&vh rise=1 td=$&tu
    meas tran t_d when v(trip)=$&vh fall=1 td=$&tp
    meas tran v_u find v(tri) at=$&t_u
    meas tran v_d find v(tri) at=$&t_d
    let thv[i - 1] = (v_u + v_d)/2
    if e_up gt 1
      echo "pass $p, triangle $&i: trip rang, $&e_up edges on the way up"
    end
  end
  if $p eq 1
    let t1 = thv[0]
    set c0 = $&t1
    let t1 = thv[1]
    set c16 = $&t1
    let t1 = thv[2]
    set c31 = $&t1
  end
end

* the largest change from the rise's threshold to 1.2 or 1.32 V, at any of the three codes
* (the parts signed)
let dmax = 0
let ic = 0
foreach code 0 16 31
  let th_mv = thv[ic]*1e3
  let d12 = (thv[ic + 3] - thv[ic])*1e3
  let d13 = (thv[ic + 6] - thv[ic])*1e3
  echo "th_code{$code}_mv = $&th_mv"
  echo "dvth_code{$code}_120_mv = $&d12"
  echo "dvth_code{$code}_132_mv = $&d13"
  let dmax = (dmax + abs(d12) + abs(dmax - abs(d12)))/2
  let dmax = (dmax + abs(d13) + abs(dmax - abs(d13)))/2
  let ic = ic + 1
end
echo "dvth_max_mv = $&dmax"
.endc
.end
