.subckt notch_comp vdda vss inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbi trip
* ---- digital inputs onto vdda, with complements ----
xpi_cal cal_n cal vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_cal cal_n cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_cal cal_p cal_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_cal cal_p cal_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* cal_n restored for the switches: the ramp's fall through their gates moved the weak cal_n and
* kicked cal across 0 V (solver stalls at the rail-held node)
xpr_cal cal_r cal_p vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnr_cal cal_r cal_p vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t0 t0_n trim0 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_t0 t0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_t0 t0_p t0_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_t0 t0_p t0_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t1 t1_n trim1 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_t1 t1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_t1 t1_p t1_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_t1 t1_p t1_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t2 t2_n trim2 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_t2 t2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_t2 t2_p t2_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_t2 t2_p t2_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t3 t3_n trim3 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_t3 t3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_t3 t3_p t3_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_t3 t3_p t3_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t4 t4_n trim4 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u $ weak pull-up: little leak while vddd < vdda
xni_t4 t4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpo_t4 t4_p t4_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xno_t4 t4_p t4_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
*
* ---- input switches: gp on inp in conversion, on inn while cal is high ----
* two minimum-L nMOS in series each way cut the off-leakage between ramp and Vref at ff, 100 C
xs1a inp cal_r s1m vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xs1b s1m cal_r gp vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xs2a inn cal_p s2m vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xs2b s2m cal_p gp vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
*
* ---- regular runs below, up to the steering, typed out by netlist/notch_comp_regular.py ----
* ---- local bias: composite diodes on the ibp sink ----
* every current unit is one self-cascode composite: the w=2u l=4u unit below, a w=8u l=0.5u device
* above, both gates on the bias line. It needs about 0.17 V at ss, 0 C (a main and a cascode
* need 0.315 V, more than the tail has at 1.08 V), and a copy keeps 99.8 % of its current from
* VSD 0.46 V down to 0.22 V there.
xlb0 lx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 1
xlc0 vbp vbp lx0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xlb1 lx1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 2
xlc1 vbp vbp lx1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xlb2 lx2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 3
xlc2 vbp vbp lx2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xlb3 lx3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 4
xlc3 vbp vbp lx3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
*
* ---- tail: two halves of 8 unit copies ----
xtu0 tx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 1
xtc0 ts1 vbp tx0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu1 tx1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 2
xtc1 ts1 vbp tx1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu2 tx2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 3
xtc2 ts1 vbp tx2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu3 tx3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 4
xtc3 ts1 vbp tx3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu4 tx4 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 5
xtc4 ts1 vbp tx4 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu5 tx5 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 6
xtc5 ts1 vbp tx5 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu6 tx6 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 7
xtc6 ts1 vbp tx6 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu7 tx7 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 8
xtc7 ts1 vbp tx7 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu8 tx8 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 9
xtc8 ts2 vbp tx8 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu9 tx9 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 10
xtc9 ts2 vbp tx9 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu10 tx10 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 11
xtc10 ts2 vbp tx10 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu11 tx11 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 12
xtc11 ts2 vbp tx11 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu12 tx12 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 13
xtc12 ts2 vbp tx12 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu13 tx13 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 14
xtc13 ts2 vbp tx13 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu14 tx14 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 15
xtc14 ts2 vbp tx14 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xtu15 tx15 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 16
xtc15 ts2 vbp tx15 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* Rs carries half the difference of the injected currents, so a cell moved from ts2 to ts1
* raises the threshold by I_cell*Rs. Rhigh (-2300 ppm/K) and rppd (+170 ppm/K) in series make
* I_lsb*Rs fall about 9 % over 0-100 C against Iref's rise, as the untrimmed offset does.
xrsh ts1 tsm vss rhigh w=1u l=10u $ 14.3 kohm
xrsp tsm ts2 vss rppd w=1u l=17.8u $ 4.7 kohm
*
* ---- pair: bulks to their own sources, 12 Iref a side at balance ----
xm1 d1 gp ts1 ts1 sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ + input; W/L 60: VSG 0.39 V at ss, 0 C; W/L 120 put 10 ns more on the pulse at slow
xm2 o1 inn ts2 ts2 sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ - input
*
* ---- nMOS mirror load: fingers of the replica's geometry ----
xml1 d1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u $ diode; W/L 4 keeps the pair's VSD at ff, 100 C
xml2 o1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
*
* ---- inverter bias: a composite diode of its own on the ibc sink ----
* trip's edge kicks the pull-ups' gate line through their Cgd; on a line of its own the kick
* moves the inverters alone, not the tail and trim currents. The upper devices are w=2u: the
* w=8u ones of the current units put 13 fF more on out1 and 26 fF on trip (delay 86 to 125 ns,
* 9.5 ns over the supply at ff, 100 C), and the inverters need no 0.2 % copy.
xib ix vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode
xic vbi vbi ix vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 2 pF holds vbi: trip's edge kicked it by 17 mV, inverter 1's threshold moved with it, and on a
* 0.1 mV/us input trip switched 3 to 7 times a side as vbi recovered (one edge with 1 or 2 pF). To
* vss, so vbi starts low and its diode charges it at once at power-up.
xcbi vbi vss cap_cmim w=36.5u l=36.5u
*
* ---- inverter 1, replica-biased (Integrated CMOS temperature sensor, section 3.2.2) ----
* one load finger at the load's 2 Iref a finger
xi1u0 i1x0 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 1
xi1c0 out1 vbi i1x0 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi1u1 i1x1 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 2
xi1c1 out1 vbi i1x1 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi1n out1 o1 vss vss sg13_lv_nmos w=1u l=1.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ replica: switches where o1 sits at balance
*
* ---- inverter 2 ----
xi2u0 i2x0 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 1
xi2c0 trip vbi i2x0 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u1 i2x1 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 2
xi2c1 trip vbi i2x1 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u2 i2x2 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 3
xi2c2 trip vbi i2x2 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u3 i2x3 vbi vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 4
xi2c3 trip vbi i2x3 vdda sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2n trip out1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ small gate keeps out1 fast
*
* ---- trim cells: l4 = 4 Iref, l3 = 2 Iref ----
xc4u0 c4x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 1
xc4c0 l4 vbp c4x0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xc4u1 c4x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 2
xc4c1 l4 vbp c4x1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xc4u2 c4x2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 3
xc4c2 l4 vbp c4x2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xc4u3 c4x3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 4
xc4c3 l4 vbp c4x3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xc3u0 c3x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l3 copy 1
xc3c0 l3 vbp c3x0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xc3u1 c3x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l3 copy 2
xc3c1 l3 vbp c3x1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* ---- trim cells: l2 = Iref, l1 = Iref/2, l0 = I_lsb = Iref/4, lh and the end = Iref/8 ----
* 2 R-2R ladders of the same composite unit (gates at vbp); each leg splits exactly while the
* legs end at one potential, here ts1 or ts2 within the Rs drop
xra0a rax0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 1
xra0b ram0 vbp rax0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra0c ray0 vbp ram0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xra0d l2 vbp ray0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xras0a raz0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xras0b ra2 vbp raz0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra1a rax1 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 2
xra1b ram1 vbp rax1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra1c ray1 vbp ram1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xra1d l1 vbp ray1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xras1a raz1 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xras1b ra3 vbp raz1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra2a rax2 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 3
xra2b ram2 vbp rax2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra2c ray2 vbp ram2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xra2d l0 vbp ray2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xras2a raz2 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xras2b ra4 vbp raz2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra3a rax3 vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 4
xra3b ram3 vbp rax3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xra3c ray3 vbp ram3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xra3d lh vbp ray3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xraea raxe vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a end
xraeb rame vbp raxe vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xraec raye vbp rame vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fixed to ts2
xraed ts2 vbp raye vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb0a rbx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 1
xrb0b rbm0 vbp rbx0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb0c rby0 vbp rbm0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrb0d l2 vbp rby0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrbs0a rbz0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrbs0b rb2 vbp rbz0 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb1a rbx1 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 2
xrb1b rbm1 vbp rbx1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb1c rby1 vbp rbm1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrb1d l1 vbp rby1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrbs1a rbz1 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrbs1b rb3 vbp rbz1 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb2a rbx2 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 3
xrb2b rbm2 vbp rbx2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb2c rby2 vbp rbm2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrb2d l0 vbp rby2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrbs2a rbz2 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrbs2b rb4 vbp rbz2 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb3a rbx3 vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 4
xrb3b rbm3 vbp rbx3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrb3c rby3 vbp rbm3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrb3d lh vbp rby3 vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrbea rbxe vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b end
xrbeb rbme vbp rbxe vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrbec rbye vbp rbme vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fixed to ts2
xrbed ts2 vbp rbye vdda sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* ---- steering: bit = 1 puts its cell on ts1 (threshold up), bit = 0 on ts2 ----
xwt4a ts1 t4_n l4 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt4b ts2 t4_p l4 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt3a ts1 t3_n l3 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt3b ts2 t3_p l3 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt2a ts1 t2_n l2 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt2b ts2 t2_p l2 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt1a ts1 t1_n l1 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt1b ts2 t1_p l1 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt0a ts1 t0_n l0 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwt0b ts2 t0_p l0 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* half cell on ts1 in conversion, on ts2 while cal is high: the search runs half a step low
xwha ts1 cal_p lh vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
xwhb ts2 cal_r lh vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
*
* ---- wire between the stages ----
cw_out1 out1 vss 3f $ 30 um of Metal2 at 0.1 fF/um
.ends notch_comp
