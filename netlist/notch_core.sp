* notch_core: timing core of Notch-Thermo (IHP SG13G2, lv devices, vdda 1.08-1.32 V, 0-100 C).
*
* Specific-current generator after H. M. Hayasaka, "Integrated CMOS temperature sensor" (title
* translated), 2012, Chapter 3 (SCM, VFCM with cascodes, eqs. 10-30):
*   SCM      N1 (triode) under N2 (saturation); N2 takes N = 2 unit copies, N1 takes 3 Iref less the
*            share drawn by Rx.
*   VFCM     N4 (diode) and N3 share a gate; N3's source is Vx, so Vx = VGS4 - VGS3 (eq. 23), about
*            90 mV at 27 C, PTAT; both cascoded (N4cas diode sets vcn, N3cas at vcn).
*   Rx       kit rppd from Vx to vss: a PTAT share Vx/Rx added to the nMOS specific current, which
*            alone falls as T^-0.42 here (DR-1).
*   mirror   pMOS unit copies (w=2u l=4u at vbp, cascode w=2u l=1u at vbpc); the N3 branch is the
*            diode (vbp taken at the cascode's drain).
*   Vref     the N4/N4cas stacked-diode voltage (eq. 27) made again on its own unit copy by two
*            weak-inversion diodes (Nr1, Nr2), sized for slope, so the loop and Vref are sized apart.
*   start-up bgn (an Iref copy against a sink from an always-on pMOS, I0) is low while Iref is
*            small: it opens Pst and Pstc, which pull vbp and vbpc down into vg4; once Iref passes
*            the sink, bgn is at vdda and both sit at VSG = -0.4/-0.6 V (off); bgn also gives bgood
*            (DR-7).
*   charging one unit copy, steered by an nMOS pair into ramp (ramp_en high) or into the dump
*            diode (ramp_en low) (DR-5); Cref = cap_cmim; Nsw (min L, w=0.3u) empties Cref while
*            ramp_en is low, gate from a vdda inverter (DR-6).
* Ports: vdda vss ramp_en (vddd-level logic, high = ramp) ramp vref ibp ibc (the comparator's bias
* sinks, 4 Iref and Iref) bgood (vdda level)
.subckt notch_core vdda vss ramp_en ramp vref ibp ibc bgood

* ---- pMOS mirror: every copy is the unit copy (w=2u l=4u main, w=2u l=1u cascode), drawn as two
* fingers placed apart in a common-centroid array (the kit's narrow-width effect makes a 1u finger
* carry about 7% more per um than a 2u one, so the schematic names the fingers) ----
* N3 branch, the diode: l=4u for output resistance and matching; vbp at the cascode drain
XP3  p3m  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XP3c vbp  vbpc p3m  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* N2 branch: N = 2 unit copies into the SCM's diode
XP1a p1am vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XP1ac vg2 vbpc p1am vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XP1b p1bm vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XP1bc vg2 vbpc p1bm vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* N4 branch: one unit copy into the N4cas/N4 diode stack
XP4  p4m  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XP4c vcn  vbpc p4m  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* ---- SCM (eqs. 10-22) ----
* N1: triode, S = 1/34: long, so the nMOS specific current is the smaller part of the 3 Iref
* at vx (about 45%) and Rx's PTAT share the larger
XN1  vx   vg2  vss  vss  sg13_lv_nmos w=1u l=34u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* N2: saturated, S = 1/11.4 (N1's L/3, as before), carries 2 Iref; with N1 and Rx sets Iref
* about 155-165 nA at 0 C
XN2  vg2  vg2  vx   vss  sg13_lv_nmos w=1u l=11.4u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Rx: PTAT share Vx/Rx of the vx node's current (DR-1); rppd: small TC (+170 ppm/K), the least
* corner spread of the kit's resistors (+-10%; rsil +-14%, rhigh +-25%)
* 700 um x 0.5 um (about 365 kohm): about 55% of the 3 Iref at vx, so Iref rises with T (about
* +6% over 0-100 C at typical): the rise bends Cref*Vref/Iref against Vref's own upward bow and
* the nMOS current's T^-0.42 (a flat Iref left the pulse 4.3 C off its line at slow)
XRx  vx   vss  vss  rppd w=0.5u l=700u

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
XPr  prm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPrc vref vbpc prm  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* Nr2 over Nr1: weak-inversion diodes, l=4u: each keeps VGS above 3 phi_t at ff/100 C (l=2u let
* Vref fall to 70 mV there, where the diodes leave saturation and dVref/dT sags to 1.1 mV/C)
XNr2 vref vref vr1  vss  sg13_lv_nmos w=5u l=4u ad=1.5p as=1.5p pd=10.6u ps=10.6u
XNr1 vr1  vr1  vss  vss  sg13_lv_nmos w=5u l=4u ad=1.5p as=1.5p pd=10.6u ps=10.6u
* Cv: holds Vref against the comparator's kickback (about 0.45 Mohm source: tau about 0.5 us)
XCv  vref vss cap_cmim w=25.8u l=25.8u

* ---- start-up and bias-good (DR-7, DR-8) ----
* Pon: always-on, narrow: I0 about 100-200 nA that does not come from Iref; l=40u, not longer: its
* channel charge must come up within the supply ramp (l=100u held nd0 at -0.6 V for 1 us; l=40u
* still held it below 0 V until vdda reached 0.8 V: Cn0 below)
XPon nd0  vss  vdda vdda sg13_lv_pmos w=0.15u l=40u ad=0.045p as=0.045p pd=0.9u ps=0.9u
XNd0 nd0  nd0  vss  vss  sg13_lv_nmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* Cn0: lifts nd0 with vdda during a fast supply ramp (96 fF x 1.2 V/us = 0.1 uA), more than
* Pon's channel charge draws from nd0, so the sink is on before the pull-up can leak bgn high
* (without it bgood read high for 0.4 us while Iref was zero); no part of the operating point
XCn0 vdda nd0 cap_cmim w=8u l=8u
* sink of bgn: a quarter of I0 (about 25-55 nA, a fifth to a third of Iref): bgn rises well before
* Iref is final, and stays low while it is zero
XNk1 bgn  nd0  vss  vss  sg13_lv_nmos w=0.5u l=4u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* pull-up of bgn: one unit copy of Iref
XPg  pgm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPgc bgn  vbpc pgm  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* Pst: start-up device, vbp into vg4 while bgn is low; off with VSG = vbp - vdda (about -0.4 V)
XPst vg4  bgn  vbp  vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* Pstc: the same for vbpc, so the cascodes open at once (without it vbpc waits on Nb and the
* start takes 3 us); off with VSG = vbpc - vdda (about -0.6 V)
XPstc vg4 bgn  vbpc vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* ---- supply level: a replica of the comparator's input branch ----
* unit copy and cascode into a pMOS at about twenty times the pair's current density, gate on vref:
* its current holds only while vdda clears vref + VSG + the copy's saturation, with 80-120 mV to
* spare over the pair (a replica at the pair's own density rose where the trim step had moved 3 mV)
XPl  plm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPlc pls  vbpc plm  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPlr pld  vref pls  pls  sg13_lv_pmos w=0.3u l=1u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XNl  pld  pld  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNlm low  pld  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* pull-up of low against the replica's current: 0.6 Iref, plus 0.15 Iref while bgood is low
* (hysteresis: the replica must reach 0.75 Iref to raise bgood, and fall under 0.6 Iref to drop it)
XPh1 phm  vbp  vdda vdda sg13_lv_pmos w=1.2u l=4u ad=0.36p as=0.36p pd=2.8u ps=2.8u
XPh1c low vbpc phm  vdda sg13_lv_pmos w=1.2u l=1u ad=0.36p as=0.36p pd=2.8u ps=2.8u
XPh2 phm2 vbp  vdda vdda sg13_lv_pmos w=0.3u l=4u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XPh2s low bgood phm2 vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* bgood: Iref good (bgn high) and supply level good (low low)
Xib1 bgb  bgn  vdda vss sg13g2_inv_1
Xib2 bgood bgb low vdda vss sg13g2_nor2_1

* ---- comparator bias: one unit copy into an N4/N4cas diode stack; its cascoded copies sink ibp (4 Iref) and ibc ----
* outside the generator's loop, so the comparator's gates no longer load vbp; cascoded, so a sink's
* current does not follow vdda through its drain (uncascoded: +10% over 1.08-1.32 V)
XPn  pnm  vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPnc vnbc vbpc pnm  vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XNbdc vnbc vnbc vnb vss sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNbd vnb  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi1 ni1  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi1c ibp vnbc ni1  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNi2 ni2  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi2c ibp vnbc ni2  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNi3 ni3  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi3c ibp vnbc ni3  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNi4 ni4  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi4c ibp vnbc ni4  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNi5 ni5  vnb  vss  vss  sg13_lv_nmos w=4u l=6u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNi5c ibc vnbc ni5  vss  sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ---- charging path (DR-5, DR-6) ----
XPch pchm vbp  vdda vdda sg13_lv_pmos w=2u l=4u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XPchc chg vbpc pchm vdda sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* ramp_en enters on vdda: enb = not ramp_en (drives Nsw and the dump switch), en = ramp_en
Xie1 enb  ramp_en vdda vss sg13g2_inv_1
Xie2 en   enb  vdda vss sg13g2_inv_1
* steering pair: nMOS passes 0-0.5 V with its gate at vdda; l=0.13u, w=0.3u: the least off current
* (Ns2 off takes its leakage from the charging current during the ramp)
XNs1 chg  en   ramp vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* Ns2 stacked: off during the ramp, its leakage is taken from the charging current
XNs2 chg  enb  ns2m vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XNs2b ns2m enb dump vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* dump: diode near the middle of the ramp's range, so chg moves little at the switch-over
XNdp dump dump vss  vss  sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Nsw: two minimum-L devices in series (the least off current in this kit; one w=0.3u device and
* a single Ns2 leaked 0.36% of Iref at ff/100 C, the stacks 0.22%); w=0.6u each keeps R_on, so the
* reset of Cref stays 60-140 ns
XNsw ramp enb  nswm vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XNsw2 nswm enb vss  vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
* Cref: 4.4 pF (1.5 fF/um2): S >= 33 ns/C at ff/100 C with Iref about 180 nA, dVref/dT 1.5 mV/C
XCr  ramp vss cap_cmim w=54.2u l=54.2u
.ends notch_core
