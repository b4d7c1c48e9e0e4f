#!/usr/bin/env python3
"""Types out the regular part of netlist/notch_comp.sp: the tail's unit copies, the pair, the load,
the two replica-biased inverters and the four R-2R trim ladders, i.e. the lines from the
'---- tail' comment up to the '---- steering' comment. The rest of the netlist is hand-written.
    python3 netlist/notch_comp_regular.py          print the part
    python3 netlist/notch_comp_regular.py --check  exit 1 if the netlist's part differs
Run from the project's root. The sizes below are the design's; their reasons are in the comments
that the script writes beside the devices.
"""
import sys

NETLIST = "netlist/notch_comp.sp"
# NT tail copies, NL ladders, pair (pw, pl, png), load (lw, ll, lng), inverter 1 (NI1 copies over
# a replica rw/rl/rng), inverter 2 (NI2 copies over i2w/i2l)
P = dict(NT=20, NL=4, pw=30.0, pl=0.5, png=6, lw=6.0, ll=1.5, lng=6, NI1=2, rw=1.0, rl=1.5, rng=1,
         NI2=4, i2w=0.3, i2l=0.5)
def f(x): return ('%.4f' % x).rstrip('0').rstrip('.')
def geom(w, ng):
    if ng == 1:
        return 'ad=%sp as=%sp pd=%su ps=%su' % (f(w*0.3), f(w*0.3), f(2*(w+0.3)), f(2*(w+0.3)))
    wf = w/ng; nd = ng//2; ni = ng//2 - 1
    return 'ng=%d ad=%sp as=%sp pd=%su ps=%su' % (ng, f(nd*wf*0.38), f(ni*wf*0.38+2*wf*0.34),
            f(nd*2*(wf+0.38)), f(ni*2*(wf+0.38)+2*2*(wf+0.34)))
U = 'w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u'
C = 'w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u'
out = []
o = out.append


def unit_copies(main, cas, mid, drain, n, label):
    """n cascoded unit copies of Iref into drain: main devices mainK at vbp, cascodes casK at vbpc."""
    for i in range(n):
        o('%s%d %s%d vbp vdda vdda sg13_lv_pmos %s $ %s' % (main, i, mid, i, U, label % (i+1, n)))
        o('%s%d %s vbpc %s%d vdda sg13_lv_pmos %s $ its cascode' % (cas, i, drain, mid, i, C))


o('*\n* ---- tail: 20 unit copies (w=2u l=4u at vbp + cascode w=2u l=1u at vbpc) = 20*Iref ----')
o('* 20*Iref = 3 uA at 150 nA: 1.5 uA a side gives gm ~ 42 uS, twice the first cut, for the delay at 40 mV/us.')
unit_copies('xtu', 'xtc', 'tx', 'ts', P['NT'], 'tail unit copy %d/%d')
o('*\n* ---- pair: w=30u l=0.5u (6 fingers of 5u): 15 um^2 -> sigma(dVT) ~ 0.8 mV; half the first cut\'s width')
o('* halves its drain capacitance on o1 (the delay); W/L = 60 keeps it near weak inversion at 1.5 uA;')
o('* bulk to ts (no body effect, inputs from 50 mV to 0.4 V)')
o('xm1 d1 gp ts ts sg13_lv_pmos w=%su l=%su %s $ + input (ramp)' % (f(P['pw']), f(P['pl']), geom(P['pw'], P['png'])))
o('xm2 o1 inn ts ts sg13_lv_pmos w=%su l=%su %s $ - input (Vref)' % (f(P['pw']), f(P['pl']), geom(P['pw'], P['png'])))
o('*\n* ---- nMOS mirror load: w=6u l=1.5u as 6 fingers of w=1u: each finger is the replica\'s geometry;')
o('* W/L = 4 keeps the diode voltage low (~0.19 V at ff, 100 C) for the pair\'s drain-source room at low inputs')
o('xml1 d1 d1 vss vss sg13_lv_nmos w=%su l=%su %s $ diode, inp side' % (f(P['lw']), f(P['ll']), geom(P['lw'], P['lng'])))
o('xml2 o1 d1 vss vss sg13_lv_nmos w=%su l=%su %s $ output, inn side' % (f(P['lw']), f(P['ll']), geom(P['lw'], P['lng'])))
o('*\n* ---- replica-biased inverter 1: two unit copies over one load finger (w=1u l=1.5u) ----')
o('* the load carries ~12*Iref in 6 fingers (2*Iref a finger, 10 from the pair and ~2 from trim at mid')
o('* code): the replica at 2*Iref has the same density and geometry, so it switches at the diode voltage')
o('* d1 of the balanced pair over process and temperature (systematic offset ~0)')
unit_copies('xi1u', 'xi1c', 'i1x', 'out1', P['NI1'], 'unit copy %d/%d: pull-up of out1')
o('xi1n out1 o1 vss vss sg13_lv_nmos w=%su l=%su %s $ replica: one load finger, 1.5 um^2 on o1' % (f(P['rw']), f(P['rl']), geom(P['rw'], P['rng'])))
o('*\n* ---- inverter 2: four unit copies (0.6 uA pull-up: trip rises ~10-20 ns into a cell input) over a')
o('* small nMOS: out1 swings rail to rail, so its switching point need not track the load; a small gate')
o('* keeps out1 fast')
unit_copies('xi2u', 'xi2c', 'i2x', 'trip', P['NI2'], 'unit copy %d/%d: pull-up of trip')
o('xi2n trip out1 vss vss sg13_lv_nmos w=%su l=%su %s $ pull-down of trip: small gate on out1, switches ~0.4 V' % (f(P['i2w']), f(P['i2l']), geom(P['i2w'], 1)))
o('*\n* ---- trim: four R-2R ladders of unit devices (all gates vbp, bulk vdda), outputs of equal weight joined ----')
o('* leg k = 2 units in series (2R), series element = 1 unit (R), end = 2 units: each ladder draws one Iref')
o('* from vdda and its legs give Iref/2, /4, /8, /16, /32, /64 and /64 (end); four joined: l4 = 2*Iref,')
o('* l3 = Iref, l2 = Iref/2, l1 = Iref/4, l0 = Iref/8 = I_lsb, lh = end = I_lsb/2. The legs\' drains sit')
o('* near 0.3-0.5 V through the switches, deep in saturation, so the split holds.')
legs = ['l4', 'l3', 'l2', 'l1', 'l0', 'lh']
for L in 'abcdefgh'[:P['NL']]:
    top = 'vdda'
    for k, leg in enumerate(legs):
        o('xr%s%da r%sm%d vbp %s vdda sg13_lv_pmos %s $ ladder %s leg %d (2R), upper unit' % (L, k, L, k, top, U, L, k+1))
        o('xr%s%db %s vbp r%sm%d vdda sg13_lv_pmos %s $ ladder %s leg %d (2R), lower unit' % (L, k, leg, L, k, U, L, k+1))
        if k < len(legs) - 1:
            nxt = 'r%s%d' % (L, k+2)
            o('xr%ss%d %s vbp %s vdda sg13_lv_pmos %s $ ladder %s series R to node %d' % (L, k, nxt, top, U, L, k+2))
            top = nxt
    o('xr%sea r%sme vbp %s vdda sg13_lv_pmos %s $ ladder %s end (2R), upper unit' % (L, L, top, U, L))
    o('xr%seb o1 vbp r%sme vdda sg13_lv_pmos %s $ ladder %s end (2R), lower unit: fixed to o1' % (L, L, U, L))


def netlist_part(text):
    lines = text.split("\n")
    i1 = [i for i, l in enumerate(lines) if l.startswith("* ---- tail:")][0]
    i2 = [i for i, l in enumerate(lines) if l.startswith("* ---- steering")][0]
    # the part starts at the comment line before '---- tail' (a lone '*')
    return "\n".join(lines[i1 - 1:i2])


def main():
    part = "\n".join(out)
    if "--check" in sys.argv[1:]:
        if netlist_part(open(NETLIST).read()) != part:
            print(f"notch_comp_regular: the regular part of {NETLIST} differs from this script's")
            return 1
        print(f"notch_comp_regular: the regular part of {NETLIST} equals this script's")
        return 0
    print(part)
    return 0


if __name__ == "__main__":
    sys.exit(main())
