* notch_core: timing core of Notch-Thermo (IHP SG13G2, lv devices, vdda 1.08-1.32 V, 0-100 C).
*
* Specific-current generator after H. M. Hayasaka, "Integrated CMOS temperature sensor" (title
* translated), 2012, Chapter 3 (SCM, VFCM with cascodes, eqs. 10-30):
*   SCM      N1 (triode) under N2 (saturation); N2 takes N = 2 unit copies, N1 takes 3 Iref less the
*            share drawn by Rx.
*   VFCM     N4 (diode) and N3 share a gate; N3's source is Vx, so Vx = VGS4 - VGS3 (eq. 23), about
*            3.5 phi_t, PTAT; both cascoded (N4cas diode sets vcn, N3cas at vcn).
*   Rx       kit rppd from Vx to vss: a PTAT share Vx/Rx added to the nMOS specific current, which
*            alone falls as T^-0.42 here (DR-1).
*   mirror   pMOS unit copies (w=2u l=4u at vbp, cascode w=2u l=1u at vbpc); the N3 branch is the
*            diode (vbp taken at the cascode's drain).
*   Vref     the N4/N4cas stacked-diode voltage (eq. 27) made again on its own unit copy by two
*            short wide diodes (Nr1, Nr2), sized for slope, so the loop and Vref are sized apart.
*   start-up bgn (an Iref copy against a sink from an always-on pMOS, I0) is low while Iref is
*            small: it opens Pst, which pulls vbp down into vg4; once Iref passes the sink, bgn is
*            at vdda and Pst sits at VGS = +0.4 V (off); the same node gives bgood (DR-7).
*   charging one unit copy, steered by an nMOS pair into ramp (ramp_en high) or into the dump
*            diode (ramp_en low) (DR-5); Cref = cap_cmim; Nsw (min L, narrow) empties Cref while
*            ramp_en is low, gate from a vdda inverter (DR-6).
* Ports: vdda vss ramp_en (vddd-level logic, high = ramp) ramp vref vbp vbpc bgood (vdda level)
.subckt notch_core vdda vss ramp_en ramp vref vbp vbpc bgood

* ---- pMOS mirror: every copy is the unit copy (w=2u l=4u main, w=2u l=1u cascode) ----
* N3 branch, the diode: l=4u for output resistance and matching; vbp at the cascode drain
XP3  p3m  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XP3c vbp  vbpc p3m  vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* N2 branch: N = 2 unit copies into the SCM's diode
XP1a p1am vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XP1ac vg2 vbpc p1am vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XP1b p1bm vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XP1bc vg2 vbpc p1bm vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* N4 branch: one unit copy into the N4cas/N4 diode stack
XP4  p4m  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XP4c vcn  vbpc p4m  vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ---- SCM (eqs. 10-22) ----
* N1: triode, S = 1/20: with Rx's share it carries 3 Iref; long for a small specific current
XN1  vx   vg2  vss  vss  sg13_lv_nmos w=1u l=20u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* N2: saturated, S = 1/6.7, carries 2 Iref; sets Iref together with N1 and Rx (about 170 nA)
XN2  vg2  vg2  vx   vss  sg13_lv_nmos w=1u l=6.7u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Rx: PTAT share Vx/Rx of N1's node current (DR-1); rppd: small TC (+170 ppm/K), +-10% corners
* 900 um x 0.5 um (about 470 kohm): the share that makes Iref flat at typical (DR-1)
XRx  vx   vss  vss  rppd w=0.5u l=900u

* ---- VFCM with cascodes (eqs. 23-25) ----
* N4: diode, S = 2/3, near weak inversion (Vx close to phi_t ln K) yet VGS4 > 3 phi_t hot
XN4  vg4  vg4  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* N3: K = 6 times N4's S at the same current: Vx about 90 mV at 27 C; l as N4 for matching
XN3  n3d  vg4  vx   vss  sg13_lv_nmos w=24u l=6u ad=7.2p as=7.2p pd=48.6u ps=48.6u
* N4cas: diode, narrow-long (S = 0.1) so vcn sits high enough to keep N3 saturated at ff/100 C
XN4c vcn  vcn  vg4  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* N3cas: wide-short (S = 20), weak inversion, small VGS: N3's drain well above Vx
XN3c vbp  vcn  n3d  vss  sg13_lv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u

* ---- cascode bias vbpc: an nMOS copy of Iref (N4, N4cas sizes) into a weak pMOS diode ----
XNb  nbm  vg4  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNbc vbpc vcn  nbm  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Pb: S = 1/16 (8x weaker than the unit): VSG about 0.2 V above the unit cascode's, so each unit
* main device keeps VSD about 0.2 V
XPb  vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=8u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* ---- Vref: the stacked-diode voltage (eq. 27) on its own unit copy ----
XPr  prm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPrc vref vbpc prm  vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* Nr2 over Nr1: short wide diodes in weak inversion, steepest dVref/dT per volt of Vref
XNr2 vref vref vr1  vss  sg13_lv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
XNr1 vr1  vr1  vss  vss  sg13_lv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u
* Cv: holds Vref against the comparator's kickback (about 0.45 Mohm source: tau about 0.5 us)
XCv  vref vss cap_cmim w=25.8u l=25.8u

* ---- start-up and bias-good (DR-7, DR-8) ----
* Pon: always-on, narrow and long: I0 about 30-80 nA that does not come from Iref
XPon nd0  vss  vdda vdda sg13_lv_pmos w=0.15u l=100u ad=0.045p as=0.045p pd=0.9u ps=0.9u
XNd0 nd0  nd0  vss  vss  sg13_lv_nmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* sink of bgn: half of I0 (about 20-45 nA, a quarter of Iref): bgn rises well before Iref is final
XNk1 bgn  nd0  vss  vss  sg13_lv_nmos w=0.5u l=4u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* pull-up of bgn: one unit copy of Iref
XPg  pgm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPgc bgn  vbpc pgm  vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* Pst: start-up device, vbp into vg4 while bgn is low; off with VSG = vbp - vdda (about -0.4 V)
XPst vg4  bgn  vbp  vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* Pstc: the same for vbpc, so the cascodes open at once (without it vbpc waits on Nb and the
* start takes 3 us); off with VSG = vbpc - vdda (about -0.6 V)
XPstc vg4 bgn  vbpc vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* bgood: bgn through two vdda inverters
Xib1 bgb  bgn  vdda vss sg13g2_inv_1
Xib2 bgood bgb vdda vss sg13g2_inv_1

* ---- charging path (DR-5, DR-6) ----
XPch pchm vbp  vdda vdda sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPchc chg vbpc pchm vdda sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ramp_en enters on vdda: enb = not ramp_en (drives Nsw and the dump switch), en = ramp_en
Xie1 enb  ramp_en vdda vss sg13g2_inv_1
Xie2 en   enb  vdda vss sg13g2_inv_1
* steering pair: minimum size, nMOS passes 0-0.4 V with its gate at vdda
XNs1 chg  en   ramp vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
XNs2 chg  enb  dump vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* dump: diode near the middle of the ramp's range, so chg moves little at the switch-over
XNdp dump dump vss  vss  sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Nsw: minimum L (least off current in this kit), narrow: R_on below 10 kohm at 1.08 V
XNsw ramp enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* Cref: 4.3 pF (1.5 fF/um2): S >= 33 ns/C at ff/100 C with Iref about 180 nA, dVref/dT 1.5 mV/C
XCr  ramp vss cap_cmim w=53.5u l=53.5u
.ends notch_core
