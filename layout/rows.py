"""The drawing style of the project's blocks, shared by layout/notch_core.py and layout/notch_comp.py.

Devices stand in rows, one MOS finger each from the kit's SG13_dev PCells, gates contacted below
them. Every row has a Metal2 channel below it for the gates and one above it for sources, drains and
taps, one track a net; a net that appears in two channels or is a port gets a Metal3 spine left of
the rows, which joins its tracks. Kit cells stand abutted in a row of their own.
"""
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and deletes fixed-name files in the temp folder on import, so two
# builds sharing one folder break each other (FileNotFoundError): each build gets its own.
TMP = tempfile.mkdtemp(prefix="notch_layout_")
atexit.register(shutil.rmtree, TMP, True)
tempfile.tempdir = TMP
os.environ["TMPDIR"] = TMP

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [PDK + "/libs.tech/klayout/python",
             PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = dict(M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0), M5=(67, 0),
              TM1=(126, 0), NW=(31, 0), GP=(5, 0), ACT=(1, 0), M2PIN=(10, 2), M2TEXT=(10, 25))
VIAS = {1: ("M1", "V1", "M2"), 2: ("M2", "V2", "M3")}
PITCH = 0.6     # tracks 0.3 wide, 0.3 apart
GAP = 0.7       # active to active in a row
RISER = 0.26    # Metal1 riser width


def snap(v):
    return round(v / 0.005) * 0.005


def um(v):
    return "%gu" % v


class Drawing:
    """One block's top cell. supplies and logic: nets whose tracks go after the others (a logic
    level behind a supply where there is one, so that it kicks no bias net); ports: the nets
    labelled in Metal2 on their spines."""

    def __init__(self, name, ports, supplies, logic):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {n: self.layout.layer(*number) for n, number in LAYERS.items()}
        self.ports, self.supplies, self.logic = ports, supplies, logic
        self.tracks = []     # (net, y, x from, x to, channel)
        self.pcells = {}

    # shapes and instances

    def box(self, name, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, n, x, y, tall=False):
        # a pad that stands alone is 0.3 x 0.5 (minimum area)
        lower, cut, upper = VIAS[n]
        x, y = snap(x), snap(y)
        h = 0.25 if tall else 0.145
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - 0.145, y - h, x + 0.145, y + h)
        self.box(upper, x - 0.145, y - h, x + 0.145, y + h)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, trans=None):
        trans = trans or db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: b.left)

    def device(self, kind, w, l, x, y):
        """One MOS finger with its gate contact below it."""
        cell = self.pcell("nmos" if kind == "n" else "pmos", w=um(w), l=um(l), ng=1)
        self.place(cell, x, y)
        metal = self.boxes(cell, "M1")
        source, drain = metal[0], metal[-1]
        gate = self.boxes(cell, "GP")[0]
        gx = x + gate.center().x
        self.box("GP", x + gate.left, y - 0.55, x + gate.right, y + gate.bottom + 0.01)
        self.place(self.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), gx, y - 0.40)
        return dict(S=(x + source.center().x, y + source.top), D=(x + drain.center().x, y + drain.top),
                    G=(gx, y - 0.40), right=x + max(b.right for b in self.boxes(cell, "ACT")),
                    top=y + max(source.top, drain.top))

    def stack(self, kind, fingers, x, y):
        """Fingers in series on one gate, side by side: each drain strapped in Metal1 to the next
        source along the foot of their contacts; only the first source and the last drain rise."""
        made = []
        for _, w, l in fingers:
            made.append(self.device(kind, w, l, x, y))
            x = made[-1]["right"] + GAP
        for a, b, (_, wa, _), (_, wb, _) in zip(made, made[1:], fingers, fingers[1:]):
            top = y + min(wa, wb, 0.3)
            self.box("M1", a["D"][0] - 0.08, y + 0.02, b["S"][0] + 0.08, top - 0.02)
        return dict(S=made[0]["S"], D=made[-1]["D"], G=[m["G"] for m in made], right=made[-1]["right"],
                    top=max(m["top"] for m in made))

    def mim(self, x, y, side, top_net, bottom_net):
        """A cap_cmim with its plates' terminals above it, in Metal3: (terms, height)."""
        xc, yc = x + 0.6, y + 0.6
        self.place(self.pcell("cmim", w=um(side), l=um(side)), xc, yc)
        # Magic joins TopMetal1 to the plate only over its Vmim array: the tab reaches 2 um in
        bottom_x, top_x = xc + 0.5, xc + side - 1.0
        self.box("M5", bottom_x - 0.5, yc + side, bottom_x + 0.5, yc + side + 2.6)
        self.box("TM1", top_x - 0.82, yc + side - 2.0, top_x + 0.82, yc + side + 3.0)
        stack = dict(b_layer="Metal3", vn_columns=2, vn_rows=2)
        self.place(self.pcell("via_stack", t_layer="Metal5", **stack), bottom_x, yc + side + 2.2)
        self.place(self.pcell("via_stack", t_layer="TopMetal1", **stack), top_x, yc + side + 3.0)
        terms = [(bottom_net, bottom_x, yc + side + 2.2, "m3"), (top_net, top_x, yc + side + 3.0, "m3")]
        return terms, side + 5.0, xc + side

    def tap(self, kind, x, y):
        if kind == "n":
            self.place(self.pcell("ptap1", w="0.78u", l="0.78u"), x, y)
            return dict(T=(x + 0.39, y + 0.6), right=x + 0.78, top=y + 0.78)
        self.place(self.pcell("ntap1", w="1u", l="1u"), x, y)
        return dict(T=(x + 0.5, y + 0.8), right=x + 1.0, top=y + 1.0)

    # channels and rows

    def shielded(self, nets):
        """Bias and analog nets first, then the supplies, then the logic levels."""
        rank = {n: (n in self.supplies) + 2 * (n in self.logic) for n in nets}
        return sorted(nets, key=lambda n: rank[n])

    def channel(self, terms, base, name, up=True):
        """One Metal2 track a net, from base up (or down); terms (net, x, y, riser):
        riser "m1" a Metal1 riser, "m3" a Metal3 riser, "pin" Via1 and Via2 then Metal3."""
        nets = self.shielded(dict.fromkeys(t[0] for t in terms))
        sign = 1 if up else -1
        track_y = {n: base + sign * i * PITCH for i, n in enumerate(nets)}
        for net, x, y, riser in terms:
            t = track_y[net]
            if riser == "m1":
                self.box("M1", x - RISER / 2, y - sign * 0.1, x + RISER / 2, t + sign * 0.15)
                self.via(1, x, t)
                continue
            if riser == "pin":
                self.via(1, x, y, True)
                self.via(2, x, y, True)
            self.box("M3", x - 0.11, y - 0.15, x + 0.11, t + 0.15)
            self.via(2, x, t)
        for net in nets:
            xs = [t[1] for t in terms if t[0] == net]
            self.tracks.append((net, track_y[net], min(xs), max(xs), name))
        return base + sign * ((len(nets) - 1) * PITCH + 0.15)

    def mos_row(self, kind, elements, x0, bottom, name):
        """Devices and taps in a row, gates down to their channel, sources and drains up to theirs.
        elements: ("m", name, w, l, source, gate, drain), ("s", [(name, w, l), ...], source, gate,
        drain) a series stack on one gate, ("tap",), ("tapover",) above the device before it,
        ("well", net) to start an NWell of its own."""
        gate_nets = list(dict.fromkeys(e[5] if e[0] == "m" else e[3] for e in elements if e[0] in "ms"))
        y0 = bottom + 0.15 + (len(gate_nets) - 1) * PITCH + 0.9
        x, left = x0, x0
        well, well_x = ("vss" if kind == "n" else "vdda"), x0
        up, down, tops, wells = [], [], [], []
        for e in elements:
            if e[0] == "well":
                if x > well_x:
                    wells.append((well_x, x - GAP))
                well, x = e[1], x + 2.5
                well_x = x
                continue
            if e[0] == "tapover":
                t = self.tap(kind, (left + x - GAP) / 2 - 0.5, tops[-1] + 0.6)
                up.append((well,) + t["T"] + ("m1",))
                tops.append(t["top"])
                continue
            left = x
            if e[0] == "tap":
                t = self.tap(kind, x, y0)
                up.append((well,) + t["T"] + ("m1",))
            elif e[0] == "s":
                t = self.stack(kind, e[1], x, y0)
                up += [(e[2],) + t["S"] + ("m1",), (e[4],) + t["D"] + ("m1",)]
                down += [(e[3],) + g + ("m1",) for g in t["G"]]
            else:
                _, _, w, l, source, gate, drain = e
                t = self.device(kind, w, l, x, y0)
                up += [(source,) + t["S"] + ("m1",), (drain,) + t["D"] + ("m1",)]
                down.append((gate,) + t["G"] + ("m1",))
            tops.append(t["top"])
            x = t["right"] + GAP
        wells.append((well_x, x - GAP))
        self.channel(down, y0 - 0.9, name + "/gates", up=False)
        if kind == "p":
            for a, b in wells:
                self.box("NW", a - 0.5, y0 - 0.45, b + 0.5, max(tops) + 0.45)
        return self.channel(up, max(tops) + 0.6, name)

    def cell_row(self, cells, pins, x0, bottom, name):
        """Kit cells on vdda abutted on one pair of rails; rails and pins rise in Metal3.
        cells: (cell, {pin: net}); pins: {cell: (width, {pin: (x, y[, Metal2 path])})}, the via
        points on the pins, a third value the Metal2 path by which the pin leaves the cell to where
        it rises."""
        source = db.Layout()
        source.read(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        made, terms = {}, []
        y0 = bottom + 0.3
        x = x0 + 2.0
        for cell, nets in cells:
            if cell not in made:
                made[cell] = self.layout.create_cell(cell)
                made[cell].copy_tree(source.cell(cell))
            self.place(made[cell], x, y0)
            width, points = pins[cell]
            for pin, net in nets.items():
                p = points[pin]
                if len(p) == 3:
                    # the cut alone on the pin's Metal1, a 0.2 um Metal2 path that overhangs it 0.05
                    # along its first leg
                    px, py = x + p[0], y0 + p[1]
                    self.box("V1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
                    path = [(px, py)] + [(x + a, y0 + b) for a, b in p[2]]
                    for i, ((ax, ay), (bx, by)) in enumerate(zip(path, path[1:])):
                        lead = 0.15 if i == 0 else 0.1
                        if ax == bx:
                            sy = 1 if by > ay else -1
                            self.box("M2", ax - 0.1, ay - sy * lead, bx + 0.1, by + sy * 0.1)
                        else:
                            sx = 1 if bx > ax else -1
                            self.box("M2", ax - sx * lead, ay - 0.1, bx + sx * 0.1, by + 0.1)
                    self.via(2, *path[-1])
                    terms.append((net,) + path[-1] + ("m3",))
                else:
                    terms.append((net, x + p[0], y0 + p[1], "pin"))
            x += width
        self.box("M1", x0, y0 - 0.22, x0 + 2.0, y0 + 0.22)
        self.box("M1", x0, y0 + 3.56, x0 + 2.0, y0 + 4.0)
        self.box("NW", x0, y0 + 1.75, x0 + 2.0, y0 + 4.17)
        terms += [("vss", x0 + 0.4, y0, "pin"), ("vdda", x0 + 1.2, y0 + 3.78, "pin")]
        return self.channel(terms, y0 + 4.8, name)

    def spines(self):
        """A Metal3 spine left of the rows for each net in two channels or more, or a port."""
        channels = {}
        for net, *_, ch in self.tracks:
            channels.setdefault(net, set()).add(ch)
        nets = self.shielded(sorted(n for n in channels if len(channels[n]) > 1 or n in self.ports))
        spine_x = {n: -1.0 - i * PITCH for i, n in enumerate(nets)}
        for net, y, a, b, _ in self.tracks:
            if net in spine_x:
                a = spine_x[net]
                self.via(2, a, y)
            self.box("M2", a - 0.15, y - 0.15, b + 0.15, y + 0.15)
        for net, x in spine_x.items():
            ys = [t[1] for t in self.tracks if t[0] == net]
            self.box("M3", x - 0.15, min(ys) - 0.5, x + 0.15, max(ys) + 0.5)
            if net in self.ports:
                self.box("M2PIN", x - 0.145, min(ys) - 0.145, x + 0.145, min(ys) + 0.145)
                self.top.shapes(self.layer["M2TEXT"]).insert(db.DText(net, db.DTrans(db.DVector(x, min(ys)))))
        missing = [n for n in self.ports if n not in spine_x]
        if missing:
            raise SystemExit("ports not drawn: " + " ".join(missing))

    def write(self, out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        # no time stamps, so that two builds are byte-equal
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(out, options)
        print("wrote", out, self.top.dbbox())
