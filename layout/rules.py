import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# (rule, layer, least space, line wider than, parallel run longer than), um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{k}.e", f"Metal{k}", 0.24, 0.39, 1.0) for k in (2, 3, 4, 5)
] + [
    (f"M{k}.f", f"Metal{k}", 0.6, 10.0, 10.0) for k in (2, 3, 4, 5)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise SystemExit(f"rules: cannot read {path}: {err}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise SystemExit(f"rules: no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"rules: {path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(index))
    reg.merge()
    return reg


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def lu_b(layout, top):
    """N+ Activ outside any NWell that lies farther than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    outside_well = activ - nwell - region(layout, top, PWELL_BLOCK)
    n_plus = outside_well - psd - region(layout, top, NSD_BLOCK)
    ties = outside_well & psd
    # Mode 2 cuts the corners of the grown ties, so a diagonal distance just under 20 um can be
    # flagged: the check errs on the safe side.
    reach = ties.sized(to_dbu(layout, LU_B_UM), to_dbu(layout, LU_B_UM), 2)
    far = n_plus - reach
    return far.count(), activ.is_empty()


def wide_spacing(layout, top, layer, space, width, run):
    metal = region(layout, top, METALS[layer])
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, metal.is_empty()
    pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Projection,
                                   None, to_dbu(layout, run) + 1, None)
    return pairs.count(), metal.is_empty()


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: rules.py LAYOUT.gds [TOP]")
    layout, top = load(argv[1], argv[2] if len(argv) > 2 else None)

    failures = 0
    empty = True
    count, no_activ = lu_b(layout, top)
    empty &= no_activ
    print(f"LU.b: {count} N+ areas outside a well beyond {LU_B_UM:g} um of a substrate tie")
    failures += count
    for rule, layer, space, width, run in WIDE_SPACING:
        count, no_metal = wide_spacing(layout, top, layer, space, width, run)
        empty &= no_metal
        print(f"{rule}: {count} spaces under {space:g} um beside {layer} wider than {width:g} um "
              f"over a run above {run:g} um")
        failures += count
    if empty:
        print(f"rules: {argv[1]} has neither Activ nor metal in {top.name}")
        return 1
    print(f"rules: {'FAIL' if failures else 'PASS'} on {top.name} ({failures} violations)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
