* notch_comp: trimmed comparator that ends the Notch-Thermo pulse.
* trip = 1 when inp > inn + Vth(c); Vth(c) = Vos + (c - 16)*step in conversion (cal = 0),
* Vth lowered by step/2 while cal = 1 (inp opened, the pair's + gate tied to inn).
* c = trim4..trim0 (trim0 = LSB); raising the code raises the threshold.
*
* Stage 1: pMOS pair (bulk to its own tail, so no body effect eats the input range) with a
* cascoded tail of 20 unit copies of Iref from vbp/vbpc, nMOS mirror load, output o1 on the inn side.
* Stage 2/3: two replica-biased inverters (H. M. Hayasaka, "Integrated CMOS temperature sensor"
* (title translated), 2012, section 3.2.2, Fig. 30): each is a unit-copy current source over an
* nMOS at the load's current density, so the first one switches where o1 sits when the pair is
* balanced, over process and temperature; the second gives trip, rail to rail on vdda.
* Trim: four MOS R-2R ladders (series and shunt units at gate vbp, source vdda: each ladder is one
* unit copy, Iref, divided by 2, 4, ... 64 exactly in a bulk-referenced model) give binary cells
* of 2*Iref, Iref ... Iref/8 = I_lsb, a half cell I_lsb/2 and a fixed end cell I_lsb/2. Each
* cell is steered to the diode side d1 (raises the threshold) or the output side o1 (lowers it):
*   step = 2*I_lsb/gm_pair = 2*(Iref/8)/((gm/I)*10*Iref) = 1/(40*(gm/I)) ~ 0.9 mV at 27 C
*   (gm/I of the pair ~ 28 /V), a ratio of unit copies: independent of Iref and of vdda.
* The half cell goes to d1 in conversion, to o1 while cal = 1: the threshold drops by step/2.
* The end cell always goes to o1; with it, code 16 sits step/2 above the untrimmed comparator in
* conversion (part of Vos) and exactly on it while cal = 1.
* Digital inputs (vddd level) enter through inverters on vdda.
* The regular runs of devices from the '---- tail' comment to the '---- steering' comment (tail
* copies, pair, load, inverters, trim ladders) were typed out by netlist/notch_comp_regular.py,
* which make test checks against this file; the rest is hand-written.
*
* Ports: vdda vss inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbpc trip
.subckt notch_comp vdda vss inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbpc trip
*
* ---- local bias: four cascoded unit diodes on vbp (the core sinks 4 Iref), a weak diode on vbpc (Iref) ----
xlb0 lbx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlc0 vbp vbpc lbx0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlb1 lbx1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlc1 vbp vbpc lbx1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlb2 lbx2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlc2 vbp vbpc lbx2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlb3 lbx3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlc3 vbp vbpc lbx3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xlk vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=8u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ S = 1/16: vbpc about 0.2 V below the unit cascode's VSG
*
* ---- domain-entry inverters (vddd-level in, vdda-level out) and complements ----
* first inverter: long, narrow pMOS so a vddd below vdda (input high = vddd) leaks little;
* second inverter: minimum devices, it only drives switch gates.
xpi_cal cal_n cal vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_cal cal_n cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_cal cal_p cal_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_cal cal_p cal_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t0 t0_n trim0 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_t0 t0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_t0 t0_p t0_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_t0 t0_p t0_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t1 t1_n trim1 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_t1 t1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_t1 t1_p t1_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_t1 t1_p t1_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t2 t2_n trim2 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_t2 t2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_t2 t2_p t2_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_t2 t2_p t2_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t3 t3_n trim3 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_t3 t3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_t3 t3_p t3_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_t3 t3_p t3_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
xpi_t4 t4_n trim4 vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.045p as=0.045p pd=0.9u ps=0.9u   $ weak pull-up: limits leak at vddd < vdda
xni_t4 t4_n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ minimum L: wins over the weak pull-up
xpo_t4 t4_p t4_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ restores the true sense on vdda
xno_t4 t4_p t4_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
*
* ---- input switches: inp -> gp in conversion (cal_n high), inn -> gp while cal is high ----
* two minimum-L nMOS in series each way: the stack cuts the off-leakage between the ramp and
* Vref to a small fraction of one device's (ff, 100 C); on-resistance ~ tens of kOhm against
* a gate that is bootstrapped by the pair's common source: no delay.
xs1a inp cal_n s1m vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u   $ ramp switch, narrow: small load on the ramp
xs1b s1m cal_n gp vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ second of the stack
xs2a inn cal_p s2m vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u   $ ties gp to Vref in cal
xs2b s2m cal_p gp vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u    $ second of the stack
*
* ---- tail: 20 unit copies (w=2u l=4u at vbp + cascode w=2u l=1u at vbpc) = 20*Iref ----
* 20*Iref = 3 uA at 150 nA: 1.5 uA a side gives gm ~ 42 uS, twice the first cut, for the delay at 40 mV/us.
xtu0 tx0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 1/20
xtc0 ts vbpc tx0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu1 tx1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 2/20
xtc1 ts vbpc tx1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu2 tx2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 3/20
xtc2 ts vbpc tx2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu3 tx3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 4/20
xtc3 ts vbpc tx3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu4 tx4 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 5/20
xtc4 ts vbpc tx4 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu5 tx5 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 6/20
xtc5 ts vbpc tx5 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu6 tx6 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 7/20
xtc6 ts vbpc tx6 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu7 tx7 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 8/20
xtc7 ts vbpc tx7 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu8 tx8 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 9/20
xtc8 ts vbpc tx8 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu9 tx9 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 10/20
xtc9 ts vbpc tx9 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu10 tx10 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 11/20
xtc10 ts vbpc tx10 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu11 tx11 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 12/20
xtc11 ts vbpc tx11 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu12 tx12 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 13/20
xtc12 ts vbpc tx12 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu13 tx13 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 14/20
xtc13 ts vbpc tx13 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu14 tx14 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 15/20
xtc14 ts vbpc tx14 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu15 tx15 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 16/20
xtc15 ts vbpc tx15 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu16 tx16 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 17/20
xtc16 ts vbpc tx16 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu17 tx17 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 18/20
xtc17 ts vbpc tx17 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu18 tx18 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 19/20
xtc18 ts vbpc tx18 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xtu19 tx19 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ tail unit copy 20/20
xtc19 ts vbpc tx19 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
*
* ---- pair: w=30u l=0.5u (6 fingers of 5u): 15 um^2 -> sigma(dVT) ~ 0.8 mV; half the first cut's width
* halves its drain capacitance on o1 (the delay); W/L = 60 keeps it near weak inversion at 1.5 uA;
* bulk to ts (no body effect, inputs from 50 mV to 0.4 V)
xm1 d1 gp ts ts sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ + input (ramp)
xm2 o1 inn ts ts sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ - input (Vref)
*
* ---- nMOS mirror load: w=6u l=1.5u as 6 fingers of w=1u: each finger is the replica's geometry;
* W/L = 4 keeps the diode voltage low (~0.19 V at ff, 100 C) for the pair's drain-source room at low inputs
xml1 d1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u $ diode, inp side
xml2 o1 d1 vss vss sg13_lv_nmos w=6u l=1.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u $ output, inn side
*
* ---- replica-biased inverter 1: two unit copies over one load finger (w=1u l=1.5u) ----
* the load carries ~12*Iref in 6 fingers (2*Iref a finger, 10 from the pair and ~2 from trim at mid
* code): the replica at 2*Iref has the same density and geometry, so it switches at the diode voltage
* d1 of the balanced pair over process and temperature (systematic offset ~0)
xi1u0 i1x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 1/2: pull-up of out1
xi1c0 out1 vbpc i1x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi1u1 i1x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 2/2: pull-up of out1
xi1c1 out1 vbpc i1x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi1n out1 o1 vss vss sg13_lv_nmos w=1u l=1.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ replica: one load finger, 1.5 um^2 on o1
*
* ---- inverter 2: four unit copies (0.6 uA pull-up: trip rises ~10-20 ns into a cell input) over a
* small nMOS: out1 swings rail to rail, so its switching point need not track the load; a small gate
* keeps out1 fast
xi2u0 i2x0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 1/4: pull-up of trip
xi2c0 trip vbpc i2x0 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi2u1 i2x1 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 2/4: pull-up of trip
xi2c1 trip vbpc i2x1 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi2u2 i2x2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 3/4: pull-up of trip
xi2c2 trip vbpc i2x2 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi2u3 i2x3 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit copy 4/4: pull-up of trip
xi2c3 trip vbpc i2x3 vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ its cascode
xi2n trip out1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ pull-down of trip: small gate on out1, switches ~0.4 V
*
* ---- trim: four R-2R ladders of unit devices (all gates vbp, bulk vdda), outputs of equal weight joined ----
* leg k = 2 units in series (2R), series element = 1 unit (R), end = 2 units: each ladder draws one Iref
* from vdda and its legs give Iref/2, /4, /8, /16, /32, /64 and /64 (end); four joined: l4 = 2*Iref,
* l3 = Iref, l2 = Iref/2, l1 = Iref/4, l0 = Iref/8 = I_lsb, lh = end = I_lsb/2. The legs' drains sit
* near 0.3-0.5 V through the switches, deep in saturation, so the split holds.
xra0a ram0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 1 (2R), upper unit
xra0b l4 vbp ram0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 1 (2R), lower unit
xras0 ra2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series R to node 2
xra1a ram1 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 2 (2R), upper unit
xra1b l3 vbp ram1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 2 (2R), lower unit
xras1 ra3 vbp ra2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series R to node 3
xra2a ram2 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 3 (2R), upper unit
xra2b l2 vbp ram2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 3 (2R), lower unit
xras2 ra4 vbp ra3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series R to node 4
xra3a ram3 vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 4 (2R), upper unit
xra3b l1 vbp ram3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 4 (2R), lower unit
xras3 ra5 vbp ra4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series R to node 5
xra4a ram4 vbp ra5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 5 (2R), upper unit
xra4b l0 vbp ram4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 5 (2R), lower unit
xras4 ra6 vbp ra5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a series R to node 6
xra5a ram5 vbp ra6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 6 (2R), upper unit
xra5b lh vbp ram5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a leg 6 (2R), lower unit
xraea rame vbp ra6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a end (2R), upper unit
xraeb o1 vbp rame vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder a end (2R), lower unit: fixed to o1
xrb0a rbm0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 1 (2R), upper unit
xrb0b l4 vbp rbm0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 1 (2R), lower unit
xrbs0 rb2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series R to node 2
xrb1a rbm1 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 2 (2R), upper unit
xrb1b l3 vbp rbm1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 2 (2R), lower unit
xrbs1 rb3 vbp rb2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series R to node 3
xrb2a rbm2 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 3 (2R), upper unit
xrb2b l2 vbp rbm2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 3 (2R), lower unit
xrbs2 rb4 vbp rb3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series R to node 4
xrb3a rbm3 vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 4 (2R), upper unit
xrb3b l1 vbp rbm3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 4 (2R), lower unit
xrbs3 rb5 vbp rb4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series R to node 5
xrb4a rbm4 vbp rb5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 5 (2R), upper unit
xrb4b l0 vbp rbm4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 5 (2R), lower unit
xrbs4 rb6 vbp rb5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b series R to node 6
xrb5a rbm5 vbp rb6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 6 (2R), upper unit
xrb5b lh vbp rbm5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b leg 6 (2R), lower unit
xrbea rbme vbp rb6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b end (2R), upper unit
xrbeb o1 vbp rbme vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder b end (2R), lower unit: fixed to o1
xrc0a rcm0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 1 (2R), upper unit
xrc0b l4 vbp rcm0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 1 (2R), lower unit
xrcs0 rc2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c series R to node 2
xrc1a rcm1 vbp rc2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 2 (2R), upper unit
xrc1b l3 vbp rcm1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 2 (2R), lower unit
xrcs1 rc3 vbp rc2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c series R to node 3
xrc2a rcm2 vbp rc3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 3 (2R), upper unit
xrc2b l2 vbp rcm2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 3 (2R), lower unit
xrcs2 rc4 vbp rc3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c series R to node 4
xrc3a rcm3 vbp rc4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 4 (2R), upper unit
xrc3b l1 vbp rcm3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 4 (2R), lower unit
xrcs3 rc5 vbp rc4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c series R to node 5
xrc4a rcm4 vbp rc5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 5 (2R), upper unit
xrc4b l0 vbp rcm4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 5 (2R), lower unit
xrcs4 rc6 vbp rc5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c series R to node 6
xrc5a rcm5 vbp rc6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 6 (2R), upper unit
xrc5b lh vbp rcm5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c leg 6 (2R), lower unit
xrcea rcme vbp rc6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c end (2R), upper unit
xrceb o1 vbp rcme vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder c end (2R), lower unit: fixed to o1
xrd0a rdm0 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 1 (2R), upper unit
xrd0b l4 vbp rdm0 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 1 (2R), lower unit
xrds0 rd2 vbp vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d series R to node 2
xrd1a rdm1 vbp rd2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 2 (2R), upper unit
xrd1b l3 vbp rdm1 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 2 (2R), lower unit
xrds1 rd3 vbp rd2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d series R to node 3
xrd2a rdm2 vbp rd3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 3 (2R), upper unit
xrd2b l2 vbp rdm2 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 3 (2R), lower unit
xrds2 rd4 vbp rd3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d series R to node 4
xrd3a rdm3 vbp rd4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 4 (2R), upper unit
xrd3b l1 vbp rdm3 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 4 (2R), lower unit
xrds3 rd5 vbp rd4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d series R to node 5
xrd4a rdm4 vbp rd5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 5 (2R), upper unit
xrd4b l0 vbp rdm4 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 5 (2R), lower unit
xrds4 rd6 vbp rd5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d series R to node 6
xrd5a rdm5 vbp rd6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 6 (2R), upper unit
xrd5b lh vbp rdm5 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d leg 6 (2R), lower unit
xrdea rdme vbp rd6 vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d end (2R), upper unit
xrdeb o1 vbp rdme vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ ladder d end (2R), lower unit: fixed to o1
* ---- steering: bit = 1 sends its cell to d1 (raises the threshold), bit = 0 to o1 ----
* pMOS switches, minimum size: they pass nA into nodes near 0.2-0.3 V; gate low = on
xwt4a d1 t4_n l4 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l4 to d1 when t4 = 1
xwt4b o1 t4_p l4 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l4 to o1 when t4 = 0
xwt3a d1 t3_n l3 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l3 to d1 when t3 = 1
xwt3b o1 t3_p l3 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l3 to o1 when t3 = 0
xwt2a d1 t2_n l2 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l2 to d1 when t2 = 1
xwt2b o1 t2_p l2 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l2 to o1 when t2 = 0
xwt1a d1 t1_n l1 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l1 to d1 when t1 = 1
xwt1b o1 t1_p l1 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l1 to o1 when t1 = 0
xwt0a d1 t0_n l0 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l0 to d1 when t0 = 1
xwt0b o1 t0_p l0 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ l0 to o1 when t0 = 0
* half cell: to d1 in conversion (cal = 0), to o1 while cal = 1: threshold down by step/2 in cal
xwha d1 cal_p lh vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ half cell to d1 when cal = 0
xwhb o1 cal_n lh vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u $ half cell to o1 when cal = 1
.ends notch_comp

