Notch-Thermo headroom: VDS - VDsat and drain current of the listed devices, core and comparator at its threshold
.include $ROOT/netlist/notch_wires.sp

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

* core charging at the end of its ramp: ramp_en high, the ramp held at Vref
vren ren 0 {vdd}
xcore vdda 0 ren ramp vref ibp ibc bgood notch_core
eramp rh 0 vref 0 1
rramp rh ramp 1k
xw 0 ramp vref ibp ibc ren trip bgood cal trim0 trim1 trim2 trim3 trim4 0 0 notch_wires

* comparator at its threshold, code 16, conversion: inp = Vref + vx through 1 kohm. For the
* operating point the bench closes a loop around the comparator (vfb = 1): vx = vdda/2 - trip, held
* within +-10 mV, so trip sits within the threshold's few hundred uV of vdda/2 in one solve (DC
* sweeps toward the threshold found no operating point at ss, 1.08 V, 0 C; without the limit the
* loop also settled with vx near -vdda/2 and trip high). The transient then opens the loop (vfb to
* 0) and takes the threshold from a triangle, which checks the loop's
bfb xs 0 v = v(fb)*0.01*tanh((v(vdda)/2 - v(trip))/0.01) + v(tri)
vfb fb 0 pwl(0 1 1u 1 1.1u 0)
vtri tri 0 pwl(0 0 1 0)
einp inps xs vref 0 1
rin inps inp 1k
vc cs 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 {vddd}
xbcal cal cs vddd 0 sg13g2_buf_1
xbt0 trim0 t0s vddd 0 sg13g2_buf_1
xbt1 trim1 t1s vddd 0 sg13g2_buf_1
xbt2 trim2 t2s vddd 0 sg13g2_buf_1
xbt3 trim3 t3s vddd 0 sg13g2_buf_1
xbt4 trim4 t4s vddd 0 sg13g2_buf_1
xcomp vdda 0 inp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xl tl trip vddd 0 sg13g2_inv_1

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12

.control
set num_threads=1

op
let th = v(xs)*1e3
echo "threshold_mv = $&th"
let trip_v = v(trip)
let vdda_v = v(vdda)
let vref_mv = v(vref)*1e3
let ts1_mv = v(xcomp.ts1)*1e3
echo "trip_v = $&trip_v"
echo "vdda_v = $&vdda_v"
echo "vref_mv = $&vref_mv"
echo "ts1_mv = $&ts1_mv"

* VDS - VDsat (PSP's vsat), VDS and VDsat of each kit device's inner instance, in mV, and its
* drain current in nA (the current ratios of held copies); an instance that does not exist leaves
* its values empty, which the headroom script fails on
set devs = ( )
* core: generator mirror, cascode bias, Vref copy, supply level's input branch, bias and charging copies
set devs = ( $devs xcore.xp3.nsg13_lv_pmos xcore.xp3c.nsg13_lv_pmos xcore.xp1a.nsg13_lv_pmos )
set devs = ( $devs xcore.xp1ac.nsg13_lv_pmos xcore.xp1b.nsg13_lv_pmos xcore.xp1bc.nsg13_lv_pmos )
set devs = ( $devs xcore.xp4.nsg13_lv_pmos xcore.xp4c.nsg13_lv_pmos xcore.xpb.nsg13_lv_pmos )
set devs = ( $devs xcore.xpr.nsg13_lv_pmos xcore.xprc.nsg13_lv_pmos xcore.xpl.nsg13_lv_pmos )
set devs = ( $devs xcore.xplu.nsg13_lv_pmos xcore.xplr.nsg13_lv_pmos xcore.xpn.nsg13_lv_pmos )
set devs = ( $devs xcore.xpnc.nsg13_lv_pmos xcore.xpch.nsg13_lv_pmos xcore.xpchc.nsg13_lv_pmos )
* core: SCM diode, follower mirror, cascode bias sink, Vref diodes, start-up sink diode, level diode, bias sinks
set devs = ( $devs xcore.xn2.nsg13_lv_nmos xcore.xn4.nsg13_lv_nmos xcore.xn3.nsg13_lv_nmos )
set devs = ( $devs xcore.xn4c.nsg13_lv_nmos xcore.xn3c.nsg13_lv_nmos xcore.xnb.nsg13_lv_nmos )
set devs = ( $devs xcore.xnbc.nsg13_lv_nmos xcore.xnr2.nsg13_lv_nmos xcore.xnr1.nsg13_lv_nmos )
set devs = ( $devs xcore.xnd0.nsg13_lv_nmos xcore.xnl.nsg13_lv_nmos xcore.xnbdc.nsg13_lv_nmos )
set devs = ( $devs xcore.xnbd.nsg13_lv_nmos xcore.xni1.nsg13_lv_nmos xcore.xni1c.nsg13_lv_nmos )
set devs = ( $devs xcore.xni2.nsg13_lv_nmos xcore.xni2c.nsg13_lv_nmos xcore.xni3.nsg13_lv_nmos )
set devs = ( $devs xcore.xni3c.nsg13_lv_nmos xcore.xni4.nsg13_lv_nmos xcore.xni4c.nsg13_lv_nmos )
set devs = ( $devs xcore.xni5.nsg13_lv_nmos xcore.xni5c.nsg13_lv_nmos )
* comparator: local bias, tail, pair, inverter bias and pull-ups, trim cells of whole copies
set devs = ( $devs xcomp.xlb0.nsg13_lv_pmos xcomp.xlc0.nsg13_lv_pmos xcomp.xlb1.nsg13_lv_pmos )
set devs = ( $devs xcomp.xlc1.nsg13_lv_pmos xcomp.xlb2.nsg13_lv_pmos xcomp.xlc2.nsg13_lv_pmos )
set devs = ( $devs xcomp.xlb3.nsg13_lv_pmos xcomp.xlc3.nsg13_lv_pmos xcomp.xib.nsg13_lv_pmos )
set devs = ( $devs xcomp.xic.nsg13_lv_pmos xcomp.xtu0.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc0.nsg13_lv_pmos xcomp.xtu1.nsg13_lv_pmos xcomp.xtc1.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtu2.nsg13_lv_pmos xcomp.xtc2.nsg13_lv_pmos xcomp.xtu3.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc3.nsg13_lv_pmos xcomp.xtu4.nsg13_lv_pmos xcomp.xtc4.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtu5.nsg13_lv_pmos xcomp.xtc5.nsg13_lv_pmos xcomp.xtu6.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc6.nsg13_lv_pmos xcomp.xtu7.nsg13_lv_pmos xcomp.xtc7.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtu8.nsg13_lv_pmos xcomp.xtc8.nsg13_lv_pmos xcomp.xtu9.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc9.nsg13_lv_pmos xcomp.xtu10.nsg13_lv_pmos xcomp.xtc10.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtu11.nsg13_lv_pmos xcomp.xtc11.nsg13_lv_pmos xcomp.xtu12.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc12.nsg13_lv_pmos xcomp.xtu13.nsg13_lv_pmos xcomp.xtc13.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtu14.nsg13_lv_pmos xcomp.xtc14.nsg13_lv_pmos xcomp.xtu15.nsg13_lv_pmos )
set devs = ( $devs xcomp.xtc15.nsg13_lv_pmos xcomp.xm1.nsg13_lv_pmos xcomp.xm2.nsg13_lv_pmos )
set devs = ( $devs xcomp.xi1u0.nsg13_lv_pmos xcomp.xi1c0.nsg13_lv_pmos xcomp.xi1u1.nsg13_lv_pmos )
set devs = ( $devs xcomp.xi1c1.nsg13_lv_pmos xcomp.xi2u0.nsg13_lv_pmos xcomp.xi2c0.nsg13_lv_pmos )
set devs = ( $devs xcomp.xi2u1.nsg13_lv_pmos xcomp.xi2c1.nsg13_lv_pmos xcomp.xi2u2.nsg13_lv_pmos )
set devs = ( $devs xcomp.xi2c2.nsg13_lv_pmos xcomp.xi2u3.nsg13_lv_pmos xcomp.xi2c3.nsg13_lv_pmos )
set devs = ( $devs xcomp.xc4u0.nsg13_lv_pmos xcomp.xc4c0.nsg13_lv_pmos xcomp.xc4u1.nsg13_lv_pmos )
set devs = ( $devs xcomp.xc4c1.nsg13_lv_pmos xcomp.xc4u2.nsg13_lv_pmos xcomp.xc4c2.nsg13_lv_pmos )
set devs = ( $devs xcomp.xc4u3.nsg13_lv_pmos xcomp.xc4c3.nsg13_lv_pmos xcomp.xc3u0.nsg13_lv_pmos )
set devs = ( $devs xcomp.xc3c0.nsg13_lv_pmos xcomp.xc3u1.nsg13_lv_pmos xcomp.xc3c1.nsg13_lv_pmos )
* comparator: load, inverter pull-downs
set devs = ( $devs xcomp.xml1.nsg13_lv_nmos xcomp.xml2.nsg13_lv_nmos xcomp.xi1n.nsg13_lv_nmos )
set devs = ( $devs xcomp.xi2n.nsg13_lv_nmos )
foreach d $devs
  set dd = $d
  unlet m
  unlet vd
  unlet vs
  unlet id
  let m = @n.{$dd}[vsat]*1e3
  let vd = @n.{$dd}[vds]*1e3
  let vs = @n.{$dd}[vdss]*1e3
  let id = abs(@n.{$dd}[ids])*1e9
  echo "headroom $d $&m $&vd $&vs $&id"
end

* the check: the loop opened at 1.1 us with the input at the threshold less 2 mV, then a triangle
* of +-2 mV at 0.5 mV/us; the threshold is the mean of the input at trip's rise and fall, which
* cancels the delay (the script compares it with the operating point's)
let t_lo = v(xs) - 2m
let t_hi = v(xs) + 2m
alter @vtri[pwl] = [ 0 0 1u 0 1.1u $&t_lo 3u $&t_lo 11u $&t_hi 19u $&t_lo ]
tran 20n 19u 0 50n
let vh = 0.5*v(vdda)[0]
meas tran t_u when v(trip)=$&vh rise=1 td=3u
meas tran t_d when v(trip)=$&vh fall=1 td=11u
meas tran v_u find v(xs) at=$&t_u
meas tran v_d find v(xs) at=$&t_d
let th_tran = (v_u + v_d)/2*1e3
echo "threshold_tran_mv = $&th_tran"
.endc
.end
