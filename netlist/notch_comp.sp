.subckt notch_comp vdda vss inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbpc trip
* ---- local cascode bias: weak diode on the ibc sink ----
xlk vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=9u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ S = 1/18: unit mains keep VSD 0.18-0.24 V, 55 mV or more above VDsat
* 2 pF holds vbpc against trip's edge: the Cgd of inverter 2's cascodes kicked it by 30 mV, the tail
* and trim currents followed at slow, 0 C, and trip fell back on a slow input (chatter)
xcbc vbpc vss cap_cmim w=36u l=36u
*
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
* ---- local bias: unit diodes on the ibp sink ----
* no cascodes: a diode main at VSD = VSG and its cascode both saturated need about 0.37 V at
* ff, 100 C, where the unit's VSG is 0.27 V; the copies, cascoded at a fixed VSD, keep one
* ratio to the diodes at every supply
xlb0 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 1
xlb1 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 2
xlb2 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 3
xlb3 vbp vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ diode 4
*
* ---- tail: two halves of 8 unit copies ----
xtu0 tx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 1
xtc0 ts1 vbpc tx0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu1 tx1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 2
xtc1 ts1 vbpc tx1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu2 tx2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 3
xtc2 ts1 vbpc tx2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu3 tx3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 4
xtc3 ts1 vbpc tx3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu4 tx4 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 5
xtc4 ts1 vbpc tx4 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu5 tx5 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 6
xtc5 ts1 vbpc tx5 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu6 tx6 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 7
xtc6 ts1 vbpc tx6 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu7 tx7 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts1 copy 8
xtc7 ts1 vbpc tx7 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu8 tx8 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 9
xtc8 ts2 vbpc tx8 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu9 tx9 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 10
xtc9 ts2 vbpc tx9 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu10 tx10 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 11
xtc10 ts2 vbpc tx10 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu11 tx11 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 12
xtc11 ts2 vbpc tx11 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu12 tx12 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 13
xtc12 ts2 vbpc tx12 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu13 tx13 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 14
xtc13 ts2 vbpc tx13 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu14 tx14 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 15
xtc14 ts2 vbpc tx14 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xtu15 tx15 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ts2 copy 16
xtc15 ts2 vbpc tx15 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* Rs carries half the difference of the injected currents, so a cell moved from ts2 to ts1
* raises the threshold by I_cell*Rs. Rhigh (-2300 ppm/K) and rppd (+170 ppm/K) in series make
* I_lsb*Rs fall about 9 % over 0-100 C against Iref's rise, as the untrimmed offset does.
xrsh ts1 tsm vss rhigh w=1u l=10u $ 14.3 kohm
xrsp tsm ts2 vss rppd w=1u l=17.8u $ 4.7 kohm
*
* ---- pair: bulks to their own sources, 12 Iref a side at balance ----
xm1 d1 gp ts1 ts1 sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ + input; W/L 60: VSG 0.39 V at ss, 0 C
xm2 o1 inn ts2 ts2 sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ - input
*
* ---- nMOS mirror load: fingers of the replica's geometry ----
xml1 d1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u $ diode; W/L 4 keeps the pair's VSD at ff, 100 C
xml2 o1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
*
* ---- inverter 1, replica-biased (Integrated CMOS temperature sensor, section 3.2.2) ----
* one load finger at the load's 2 Iref a finger
xi1u0 i1x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 1
xi1c0 out1 vbpc i1x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi1u1 i1x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 2
xi1c1 out1 vbpc i1x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi1n out1 o1 vss vss sg13_lv_nmos w=1u l=1.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ replica: switches where o1 sits at balance
*
* ---- inverter 2 ----
xi2u0 i2x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 1
xi2c0 trip vbpc i2x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u1 i2x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 2
xi2c1 trip vbpc i2x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u2 i2x2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 3
xi2c2 trip vbpc i2x2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2u3 i2x3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pull-up 4
xi2c3 trip vbpc i2x3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xi2n trip out1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ small gate keeps out1 fast
*
* ---- trim cells: l4 = 4 Iref, l3 = 2 Iref ----
xc4u0 c4x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 1
xc4c0 l4 vbpc c4x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc4u1 c4x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 2
xc4c1 l4 vbpc c4x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc4u2 c4x2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 3
xc4c2 l4 vbpc c4x2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc4u3 c4x3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l4 copy 4
xc4c3 l4 vbpc c4x3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc3u0 c3x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l3 copy 1
xc3c0 l3 vbpc c3x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc3u1 c3x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ l3 copy 2
xc3c1 l3 vbpc c3x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ---- trim cells: l2 = Iref, l1 = Iref/2, l0 = I_lsb = Iref/4, lh and the end = Iref/8 ----
* 2 R-2R ladders of unit devices (gates at vbp); each leg splits exactly while the legs end at
* one potential, here ts1 or ts2 within the Rs drop
xra0a ram0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 1
xra0b l2 vbp ram0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xras0 ra2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xra1a ram1 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 2
xra1b l1 vbp ram1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xras1 ra3 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xra2a ram2 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 3
xra2b l0 vbp ram2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xras2 ra4 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series
xra3a ram3 vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 4
xra3b lh vbp ram3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xraea rame vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a end
xraeb ts2 vbp rame vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fixed to ts2
xrb0a rbm0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 1
xrb0b l2 vbp rbm0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrbs0 rb2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrb1a rbm1 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 2
xrb1b l1 vbp rbm1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrbs1 rb3 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrb2a rbm2 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 3
xrb2b l0 vbp rbm2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrbs2 rb4 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series
xrb3a rbm3 vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 4
xrb3b lh vbp rbm3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrbea rbme vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b end
xrbeb ts2 vbp rbme vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fixed to ts2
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
