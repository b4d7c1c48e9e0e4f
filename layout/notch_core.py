import os
import sys

import rows
from rows import ROOT, db, um

OUT = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "notch_core.gds")
PORTS = "vdda vss ramp_en ramp vref ibp ibc bgood".split()
# logic levels go last in each channel and among the spines, behind a supply where there is one
# (bgood beside vbpc kicked vbpc by 90 mV as it rose)
SUPPLIES = ["vdda", "vss"]
LOGIC = "bgb bgood en enb ramp_en".split()

# DEVICE TABLES

# pMOS mirror: (main at vbp l=4u, cascode at vbpc l=1u, output, w); each copy is drawn as two
# halves placed point-symmetric about the array's centre. The level's replica has no cascode here:
# its upper device sits in PMISC, and dummies keep the array regular.
UNITS = [
    ("XP3", "XP3c", "vbp", 2),
    ("XP1a", "XP1ac", "vg2", 2),
    ("XP4", "XP4c", "vcn", 2),
    ("XPr", "XPrc", "vref", 2),
    ("XPch", "XPchc", "chg", 2),
    ("XPg", "XPgc", "bgn", 2),
    ("XPl", None, "plm", 2),
    ("XPn", "XPnc", "vnbc", 2),
    ("XPh1", "XPh1c", "low", 1.7),
    ("XP1b", "XP1bc", "vg2", 2),
]
# whole, at the centre
CENTRE = [("m", "XPh2", 0.2, 4, "vdda", "vbp", "phm2"),
          ("m", "XPh2s", 0.3, 0.13, "phm2", "bgood", "low"),
          ("m", "XPq1", 0.32, 4, "vdda", "vbp", "pq1m"),
          ("m", "XPq1c", 0.32, 1, "pq1m", "vbpc", "lowq"),
          ("m", "XPq2", 0.15, 8, "vdda", "vbp", "pq2m"),
          ("m", "XPq2s", 0.3, 0.13, "pq2m", "bgood", "lowq")]

# rows: ("m", name, w, l, source, gate, drain), ("tap",), ("tapover",) above the device before
# it, ("well", net) to start an NWell of its own
DN = ("m", "dummy", 4, 6, "vss", "vss", "vss")
# N3, N3c and the Vref diodes are whole fingers: the kit's model gives a 4u finger about 40 mV
# more VGS than a 24u one at equal density, so split fingers would move Vx off the schematic
VFCM = [
    ("tap",), DN,
    ("m", "XN4", 4, 6, "vss", "vg4", "vg4"),
    ("m", "XN3", 24, 6, "vx", "vg4", "n3d"),
    ("m", "dummy", 24, 6, "vss", "vss", "vss"),
    ("tap",),
    ("m", "XN3c", 20, 1, "n3d", "vcn", "vbp"),
    ("tap",), DN,
    ("m", "XNb", 4, 6, "vss", "vg4", "nbm"),
    DN, ("tap",),
    ("m", "dummy", 5, 4, "vss", "vss", "vss"),
    ("m", "XNr2", 5, 4, "vr1", "vref", "vref"),
    ("m", "XNr1", 5, 4, "vss", "vr1", "vr1"),
    ("m", "dummy", 5, 4, "vss", "vss", "vss"),
    ("tap",), DN,
    ("m", "XNl", 4, 6, "vss", "pld", "pld"),
    ("m", "XNlm", 4, 6, "vss", "pld", "low"),
    DN, ("tap",),
]
BIAS = [
    ("tap",), DN,
    ("m", "XNi1", 4, 6, "vss", "vnb", "ni1"),
    ("m", "XNi2", 4, 6, "vss", "vnb", "ni2"),
    ("tap",),
    ("m", "XNbd", 4, 6, "vss", "vnb", "vnb"),
    ("m", "XNi5", 4, 6, "vss", "vnb", "ni5"),
    ("tap",),
    ("m", "XNi3", 4, 6, "vss", "vnb", "ni3"),
    ("m", "XNi4", 4, 6, "vss", "vnb", "ni4"),
    DN, ("tap",),
    ("m", "XNi1c", 1, 10, "ni1", "vnbc", "ibp"),
    ("m", "XNi2c", 1, 10, "ni2", "vnbc", "ibp"),
    ("m", "XNbdc", 1, 10, "vnb", "vnbc", "vnbc"),
    ("tap",),
    ("m", "XNi5c", 1, 10, "ni5", "vnbc", "ibc"),
    ("m", "XNi3c", 1, 10, "ni3", "vnbc", "ibp"),
    ("m", "XNi4c", 1, 10, "ni4", "vnbc", "ibp"),
    ("tap",),
]
CASC = [
    ("tap",),
    ("m", "XN1", 1, 34, "vss", "vg2", "vx"),
    ("tap",),
    ("m", "XN2", 1, 11.4, "vx", "vg2", "vg2"),
    ("m", "XN4c", 1, 10, "vg4", "vcn", "vcn"),
    ("tap",),
    ("m", "XNbc", 1, 10, "nbm", "vcn", "vbpc"),
    ("m", "XNd0", 2, 4, "vss", "nd0", "nd0"),
    ("m", "XNk1", 0.5, 4, "vss", "nd0", "bgn"),
    ("m", "XNq", 1, 4, "vss", "nd0", "lowq"),
    ("tap",),
    ("m", "XNs1", 0.3, 0.13, "ramp", "en", "chg"),
    ("m", "XNs2", 0.3, 0.13, "ns2m", "enb", "chg"),
    ("m", "XNs2b", 0.3, 0.13, "vss", "enb", "ns2m"),
    ("m", "XNsw", 0.6, 0.13, "nswm", "enb", "ramp"),
    ("m", "XNsw2", 0.6, 0.13, "vss", "enb", "nswm"),
    ("tap",),
]
PMISC = [
    ("tap",),
    ("m", "XPb", 0.5, 8, "vdda", "vbpc", "vbpc"),
    ("m", "XPst", 0.5, 0.5, "vbp", "bgn", "vg4"),
    ("m", "XPstc", 0.5, 0.5, "vbpc", "bgn", "vg4"),
    ("tap",),
    ("m", "XPon", 0.15, 40, "vdda", "vss", "nd0"), ("tapover",),
    ("tap",),
    ("m", "XPlu", 8, 0.5, "plm", "vbp", "pls"),
    ("tap",),
    # bulk on its own source
    ("well", "pls"), ("tap",),
    ("m", "XPlr", 0.6, 2.6, "pls", "vref", "pld"),
]

# kit cells on vdda, abutted: (cell, {pin: net})
CELLS = [
    ("sg13g2_inv_1", dict(A="ramp_en", Y="enb")),
    ("sg13g2_inv_1", dict(A="enb", Y="en")),
    ("sg13g2_inv_1", dict(A="bgn", Y="bgb")),
    ("sg13g2_nor3_1", dict(A="bgb", B="low", C="lowq", Y="bgood")),
]
# via points on the pins; a third value is the Metal2 path by which the pin leaves the cell, to
# where it rises (last cell only: B and C sit too close for two Metal3 risers)
PINS = {"sg13g2_inv_1": (1.44, dict(A=(0.47, 1.685), Y=(0.97, 2.6))),
        "sg13g2_nor3_1": (2.4, dict(A=(0.48, 1.685), B=(1.44, 1.685, [(1.44, 0.6), (3.5, 0.6)]),
                                    C=(1.92, 1.685, [(2.9, 1.685)]), Y=(1.5, 2.52)))}

# Rx (ends, w, stripe length, bends): 14 stripes of 49.1 um; LVS counts a bend as 1.18 um
# (702.7 um in all), the kit's model as 0.72 um (696.8 um), against 700 um drawn straight
RX = ("vx", "vss", 0.5, 49.1, 13)
# MIM caps: (name, side, top plate, bottom plate)
CAPS = [("XCr", 54.2, "ramp", "vss"), ("XCv", 25.8, "vref", "vss"), ("XCn0", 8, "vdda", "nd0")]

# DRAWING

d = rows.Drawing("notch_core", PORTS, SUPPLIES, LOGIC)


def mirror_elements():
    """D A B .. | centre | .. B A D, a well tap after every third copy."""
    groups = []
    for i, (main, cascode, out, w) in enumerate(UNITS):
        mid = "m_" + main[1:].lower()
        if cascode is None:
            groups.append([("m", main, w / 2, 4, "vdda", "vbp", out), ("m", "dummy", w / 2, 1, "vdda", "vdda", "vdda")])
        else:
            groups.append([("m", main, w / 2, 4, "vdda", "vbp", mid), ("m", cascode, w / 2, 1, mid, "vbpc", out)])
        if i % 3 == 2 and i < len(UNITS) - 1:
            groups.append([("tap",)])
    dummy = [("m", "dummy", 1, 4, "vdda", "vdda", "vdda"), ("m", "dummy", 1, 1, "vdda", "vdda", "vdda")]
    tap_ = [("tap",)]
    return tap_ + dummy + sum(groups, []) + tap_ + CENTRE + tap_ + sum(groups[::-1], []) + dummy + tap_


def cap_row(x0, bottom, name):
    """Rx and the MIM caps, each terminal rising to one channel above them."""
    a, b, w, stripe, bends = RX
    rx = d.pcell("rppd", w=um(w), l=um(stripe), b=bends)
    y_top = bottom + 1.0 + stripe
    d.place(rx, 0, 0, db.DTrans(db.DTrans.M0, db.DVector(x0 + 1.0, y_top)))
    ends = d.boxes(rx, "M1")
    terms = [(net, x0 + 1.0 + e.center().x, y_top - e.top, "m1") for net, e in zip((a, b), (ends[0], ends[-1]))]
    x = x0 + 1.0 + rx.dbbox().right + 3.0
    height = stripe + 1.0
    for _, side, top_net, bottom_net in CAPS:
        cap_terms, cap_height, right = d.mim(x, bottom, side, top_net, bottom_net)
        terms += cap_terms
        height = max(height, cap_height)
        x = right + 4.6
    return d.channel(terms, bottom + height + 1.0, name)


def main():
    x0 = 1.0
    y = cap_row(x0, 0.0, "caps")
    y = d.mos_row("n", VFCM, x0, y + 1.5, "vfcm")
    y = d.mos_row("n", BIAS, x0, y + 1.5, "bias")
    y = d.mos_row("n", CASC, x0, y + 1.5, "casc")
    y = d.mos_row("p", mirror_elements(), x0, y + 2.5, "mirror")
    y = d.mos_row("p", PMISC, x0, y + 1.5, "pmisc")
    d.cell_row(CELLS, PINS, x0, y + 2.5, "cells")
    d.spines()
    d.write(OUT)


main()
