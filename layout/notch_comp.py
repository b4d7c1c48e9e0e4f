"""notch_comp drawn from the kit's SG13_dev PCells, in the rows of layout/rows.py (netlist/notch_comp.sp).
A first layout, not yet in the sign-off: its channels and spines load the signal path (design failures).

Bottom to top: the passives (the vbi hold capacitor, Rs in rhigh and rppd), the nMOS load
interdigitated, the other nMOS (inverters' pull-downs, cal switches, input inverters), the input
pair in two common-centroid rows, the array of composite current units (local diodes, tail halves,
trim cells) and the two R-2R ladders, each with dummies at its ends, then the inverters' pull-ups
and the small pMOS (steering switches, input inverters).
"""
import os
import sys

import rows
from rows import ROOT, db, um

OUT = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "notch_comp.gds")
PORTS = "vdda vss inp inn cal trim0 trim1 trim2 trim3 trim4 vbp vbi trip".split()
SUPPLIES = ["vdda", "vss"]
# the digital inputs and their complements, and trip: their tracks go behind the supplies
BITS = ["cal"] + ["trim%d" % k for k in range(5)]
LOGIC = BITS + ["trip", "cal_n", "cal_p", "cal_r"] + ["t%d_%s" % (k, s) for k in range(5) for s in "np"]

# DEVICE TABLES

# the composite current unit of netlist/notch_comp.sp (its sizes' reasons there): w=2u l=4u below,
# w=8u l=0.5u above, both gates on vbp
LOWER, UPPER = (2, 4), (8, 0.5)


def unit(lower, upper, source, drain):
    return ("s", [(lower,) + LOWER, (upper,) + UPPER], source, "vbp", drain)


# a dummy unit: its two fingers apart, every terminal on vdda (a stack would leave its middle node
# floating, and LVS would count it)
DUMMY = [("m", "dummy", 2, 4, "vdda", "vdda", "vdda"), ("m", "dummy", 8, 0.5, "vdda", "vdda", "vdda")]
TAP = ("tap",)

# tail halves in pairs A B B A (ts1 copies xtu0-7, ts2 copies xtu8-15) around the local diodes
TAIL = [unit("xtu%d" % k, "xtc%d" % k, "vdda", "ts1" if k < 8 else "ts2") for k in range(16)]
DIODES = [unit("xlb%d" % k, "xlc%d" % k, "vdda", "vbp") for k in range(4)]
L4 = [unit("xc4u%d" % k, "xc4c%d" % k, "vdda", "l4") for k in range(4)]
L3 = [unit("xc3u%d" % k, "xc3c%d" % k, "vdda", "l3") for k in range(2)]
ARRAY1 = ([TAP] + DUMMY + [TAIL[0], TAIL[8], TAP, DIODES[0], DIODES[1], TAP, TAIL[9], TAIL[1],
          TAIL[2], TAIL[10], TAP, DIODES[2], DIODES[3], TAP, TAIL[11], TAIL[3]] + DUMMY + [TAP])
ARRAY2 = ([TAP] + DUMMY + [TAIL[4], TAIL[12], TAP, L4[0], L4[1], L3[0], TAP, TAIL[13], TAIL[5],
          TAIL[6], TAIL[14], TAP, L3[1], L4[2], L4[3], TAP, TAIL[15], TAIL[7]] + DUMMY + [TAP])


def ladder(s):
    """One R-2R ladder of composite units: legs to l2, l1, l0 and lh, series units between the
    nodes r{s}2-r{s}4, and the end to ts2."""
    n = "r" + s
    legs = [("l2", "vdda"), ("l1", n + "2"), ("l0", n + "3"), ("lh", n + "4")]
    out = [TAP] + DUMMY
    for k, (drain, source) in enumerate(legs):
        out.append(("s", [("x%s%da" % (n, k),) + LOWER, ("x%s%db" % (n, k),) + UPPER,
                          ("x%s%dc" % (n, k),) + LOWER, ("x%s%dd" % (n, k),) + UPPER], source, "vbp", drain))
        if k < 3:
            out.append(unit("x%ss%da" % (n, k), "x%ss%db" % (n, k), source, n + str(k + 2)))
        # a well tap after each leg and its series unit: LU.a wants one within 20 um
        out.append(TAP)
    out.append(("s", [("x%sea" % n,) + LOWER, ("x%seb" % n,) + UPPER, ("x%sec" % n,) + LOWER,
                      ("x%sed" % n,) + UPPER], n + "4", "vbp", "ts2"))
    return out + DUMMY + [TAP]


# input pair: six fingers a side, w=5u l=0.5u, each in an NWell of its own tied to its source
# (bulk on source); two rows A B A B A B and B A B A B A share one centroid in x and in y, with a
# dummy at each end of a row in the end finger's well
A = ("xm1", "ts1", "gp", "d1")
B = ("xm2", "ts2", "inn", "o1")


def pair_row(order):
    out = []
    for k, (name, source, gate, drain) in enumerate(order):
        out += [("well", source), TAP]
        if k == 0:
            out.append(("m", "dummy", 5, 0.5, source, source, source))
        out.append(("m", name, 5, 0.5, source, gate, drain))
        if k == len(order) - 1:
            out.append(("m", "dummy", 5, 0.5, source, source, source))
    return out


# nMOS load: six fingers a side, w=1u l=1.5u, A B B A A B B A A B B A between dummies
DN_LOAD = ("m", "dummy", 1, 1.5, "vss", "vss", "vss")
ML = {"A": ("m", "xml1", 1, 1.5, "vss", "d1", "d1"), "B": ("m", "xml2", 1, 1.5, "vss", "d1", "o1")}
LOAD = [TAP, DN_LOAD] + [ML[c] for c in "ABBAAB"] + [TAP] + [ML[c] for c in "BAABBA"] + [DN_LOAD, TAP]


def inverter_n(bit, net):
    """The vdda input inverters of one digital input: in, its complement _n, and _p."""
    return [("m", "xni_" + bit, 0.3, 0.13, "vss", net, bit + "_n"),
            ("m", "xno_" + bit, 0.15, 0.13, "vss", bit + "_n", bit + "_p")]


def inverter_p(bit, net):
    return [("m", "xpi_" + bit, 0.15, 1, "vdda", net, bit + "_n"),
            ("m", "xpo_" + bit, 0.3, 0.13, "vdda", bit + "_n", bit + "_p")]


BIT_NAMES = [("cal", "cal")] + [("t%d" % k, "trim%d" % k) for k in range(5)]
NMISC = ([TAP, ("m", "xi1n", 1, 1.5, "vss", "o1", "out1"), ("m", "xi2n", 0.3, 0.5, "vss", "out1", "trip"), TAP,
          ("s", [("xs1a", 0.3, 0.13), ("xs1b", 0.3, 0.13)], "inp", "cal_r", "gp"),
          ("s", [("xs2a", 0.3, 0.13), ("xs2b", 0.3, 0.13)], "inn", "cal_p", "gp"), TAP]
         + sum([inverter_n(b, n) + ([TAP] if k % 2 else []) for k, (b, n) in enumerate(BIT_NAMES)], [])
         + [("m", "xnr_cal", 0.15, 0.13, "vss", "cal_p", "cal_r"), TAP])

# inverters' pull-ups: composites on vbi (upper w=2u l=0.5u), their diode xib/xic on the same row
PULLUP = (2, 0.5)


def pullup(lower, upper, drain):
    return ("s", [(lower,) + LOWER, (upper,) + PULLUP], "vdda", "vbi", drain)


DUMMY_PULLUP = [("m", "dummy", 2, 4, "vdda", "vdda", "vdda"), ("m", "dummy", 2, 0.5, "vdda", "vdda", "vdda")]
INV = ([TAP] + DUMMY_PULLUP + [pullup("xi1u0", "xi1c0", "out1"), pullup("xi2u0", "xi2c0", "trip"),
        pullup("xi2u1", "xi2c1", "trip"), TAP, pullup("xib", "xic", "vbi"), TAP, pullup("xi2u2", "xi2c2", "trip"),
        pullup("xi2u3", "xi2c3", "trip"), pullup("xi1u1", "xi1c1", "out1")] + DUMMY_PULLUP + [TAP])
STEER = [("m", "xwt%da" % k, 0.3, 0.13, "l%d" % k, "t%d_n" % k, "ts1") for k in range(4, -1, -1)]
STEER_B = [("m", "xwt%db" % k, 0.3, 0.13, "l%d" % k, "t%d_p" % k, "ts2") for k in range(4, -1, -1)]
PMISC = ([TAP] + STEER + [("m", "xwha", 0.3, 0.13, "lh", "cal_p", "ts1"), TAP]
         + STEER_B + [("m", "xwhb", 0.3, 0.13, "lh", "cal_r", "ts2"), TAP]
         + sum([inverter_p(b, n) + ([TAP] if k % 2 else []) for k, (b, n) in enumerate(BIT_NAMES)], [])
         + [("m", "xpr_cal", 0.3, 0.13, "vdda", "cal_p", "cal_r"), TAP])

# Rs: rhigh w=1u l=10u (14.3 kohm) and rppd w=1u l=17.8u (4.7 kohm) in series, ts1 to ts2, drawn
# straight and turned to lie along the row; the vbi hold capacitor
RS = [("rhigh", 10, "ts1", "tsm"), ("rppd", 17.8, "tsm", "ts2")]
CBI = (36.5, "vbi", "vss")

# DRAWING

d = rows.Drawing("notch_comp", PORTS, SUPPLIES, LOGIC)


def passive_row(x0, bottom, name):
    side, top_net, bottom_net = CBI
    terms, height, right = d.mim(x0, bottom, side, top_net, bottom_net)
    x = right + 4.6
    for kind, length, a, b in RS:
        cell = d.pcell(kind, w=um(1), l=um(length), b=0)
        # turned a quarter: the body lies along x, both ends at the same height, at the top of the
        # row, so that their Metal1 risers to the channel stay short
        trans = db.DTrans(db.DTrans.R90, db.DVector(x + length + 0.61, bottom + height - 2.0))
        d.place(cell, 0, 0, trans)
        ends = [trans * e for e in d.boxes(cell, "M1")]
        ends = sorted(ends, key=lambda e: e.left)
        terms += [(a, ends[0].center().x, ends[0].top, "m1"), (b, ends[-1].center().x, ends[-1].top, "m1")]
        x = max(e.right for e in ends) + 3.0
    return d.channel(terms, bottom + height + 1.0, name)


def main():
    x0 = 1.0
    y = passive_row(x0, 0.0, "passives")
    y = d.mos_row("n", LOAD, x0, y + 1.5, "load")
    y = d.mos_row("n", NMISC, x0, y + 1.5, "nmisc")
    y = d.mos_row("p", pair_row([A, B, A, B, A, B]), x0, y + 2.5, "pair0")
    y = d.mos_row("p", pair_row([B, A, B, A, B, A]), x0, y + 1.5, "pair1")
    y = d.mos_row("p", ARRAY1, x0, y + 2.5, "array1")
    y = d.mos_row("p", ARRAY2, x0, y + 1.5, "array2")
    y = d.mos_row("p", ladder("a"), x0, y + 1.5, "ladder_a")
    y = d.mos_row("p", ladder("b"), x0, y + 1.5, "ladder_b")
    y = d.mos_row("p", INV, x0, y + 1.5, "inverters")
    d.mos_row("p", PMISC, x0, y + 1.5, "pmisc")
    d.spines()
    d.write(OUT)


main()
