"""ota_fc: the folded-cascode OTA with switched-capacitor common-mode feedback, mirrored about x = 0."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

NAME = "ota_fc"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Device kinds: one generated cell each. Total W and L follow cells/ota_fc.sp; nf splits W into fingers.
KINDS = {
    "p_fold": (PFET, dict(w=16.5, l=2, nf=4, topc=0)),      # XM4/XM5 w=66
    "p_cmfb": (PFET, dict(w=15, l=2, nf=2, topc=0)),        # XM6/XM7 w=30
    "p_b34": (PFET, dict(w=10, l=2, nf=2, topc=0)),         # XMB3/XMB4 w=20
    "p_b6": (PFET, dict(w=3.5, l=3, nf=1, topc=0)),         # XMB6
    "p_casc": (PFET, dict(w=9, l=0.75, nf=4, botc=0)),      # XM8/XM9 w=36
    "n_in": (NFET, dict(w=5, l=1, nf=2, botc=0)),           # XM1/XM2 w=10
    "n_casc": (NFET, dict(w=4, l=2, nf=4, topc=0)),         # XM10/XM11 w=16
    "n_b5": (NFET, dict(w=0.75, l=2.5, nf=1, topc=0)),     # XMB5
    "n_sink": (NFET, dict(w=5, l=1, nf=2, botc=0)),         # XM12/XM13 w=10
    "n_tail": (NFET, dict(w=12, l=1, nf=2, botc=0)),        # XM3 w=24, two wide fingers (narrow ones lose current)
    "n_b": (NFET, dict(w=5, l=1, nf=1, botc=0)),            # XMB0-XMB2, XMB7
    "sn05": (NFET, dict(w=0.5, l=0.15, nf=1, topc=0)),      # switches, gate at the bottom
    "sn1": (NFET, dict(w=1, l=0.15, nf=1, topc=0)),
    "sp05": (PFET, dict(w=0.5, l=0.15, nf=1, botc=0)),      # switches, gate at the top
    "sp1": (PFET, dict(w=1, l=0.15, nf=1, botc=0)),
    "c85": (MIM, dict(w=8.51, l=8.51)),                     # XC1/XC2
    "c60": (MIM, dict(w=5.97, l=5.97)),                     # XC3/XC4
    "c300": (MIM, dict(w=8.0, l=18.32)),                    # XCD1/XCD2
}

GAP = 0.7          # between device rings in a row (implants 0.45 apart)
RAIL = 1.6         # supply rail height
TRACK = 0.7        # met2 track pitch
BAND_PITCH = 2.4   # switch pitch in the band
X_R1 = 6.96        # the band's innermost switches, XMR1 and XMR2
RING_STRAP = 0.335 # the pfet cascodes' vdd straps, in from the inner end of their rings
EDGE = 28.6        # half width of the cell
STRAP_X = 28.0     # vss straps from the bottom rail to the top vss line
RISER_X = 1.2      # the input risers, over XMB3's gates
CROSSING_CLEARANCE = 1.45  # the load capacitors' met3 crossings from the capacitors' met3
TAB_INNER = 5.3    # XMB6's gate tab and its open copy on the left
TAB_OUTER = 8.0    # XMB4's gate tab and its open copy on the right


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Geometry:
    """Shapes of one generated device in its own coordinates."""

    def __init__(self, cell):
        boxes = {}
        self.met1, self.met4 = [], []
        for poly in cell.polygons:
            key = (poly.layer, poly.datatype)
            (x0, y0), (x1, y1) = poly.bounding_box()
            box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            old = boxes.get(key)
            boxes[key] = box if old is None else (min(old[0], x0), min(old[1], y0), max(old[2], x1), max(old[3], y1))
            if key == kit.MET1:
                self.met1.append(box)
            if key == kit.MET4:
                self.met4.append(box)
        self.tap = boxes.get(kit.TAP)
        self.diff = boxes.get(kit.DIFF)
        self.nwell = boxes.get(kit.NWELL)
        self.met3 = boxes.get(kit.MET3)
        self.capm = boxes.get(kit.CAPM)
        if self.diff:
            d0, d1 = self.diff[1], self.diff[3]
            self.strips = sorted((b for b in self.met1 if b[1] <= d0 + 0.05 and b[3] >= d1 - 0.05), key=lambda b: b[0])
            self.top_pads = sorted((b for b in self.met1 if b[1] >= d1), key=lambda b: b[0])
            self.bottom_pads = sorted((b for b in self.met1 if b[3] <= d0), key=lambda b: b[0])
        if self.capm:
            self.plate = max(self.met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.contact = min(self.met4, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


class Dev:
    """A placed device: its reference in the top cell and its shapes in top coordinates."""

    def __init__(self, top, name, cell, geo, x, y, mirror=False):
        self.name, self.geo, self.x, self.y, self.mirror = name, geo, snap(x), snap(y), mirror
        top.add(gdstk.Reference(cell, (self.x, self.y), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def box(self, b):
        xa, xb = (self.x - b[0], self.x - b[2]) if self.mirror else (self.x + b[0], self.x + b[2])
        return (snap(min(xa, xb)), snap(self.y + b[1]), snap(max(xa, xb)), snap(self.y + b[3]))

    @property
    def tap(self):
        return self.box(self.geo.tap)

    @property
    def diff(self):
        return self.box(self.geo.diff)

    @property
    def strips(self):
        return sorted((self.box(b) for b in self.geo.strips), key=lambda b: b[0])

    def sx(self, i):
        """Centre x of strip i, counted from the left in top coordinates."""
        b = self.strips[i]
        return snap((b[0] + b[2]) / 2)

    def pads(self, where):
        pads = self.geo.top_pads if where == "top" else self.geo.bottom_pads
        return sorted((self.box(b) for b in pads), key=lambda b: b[0])

    def __getattr__(self, attr):
        if attr in ("met3", "capm", "plate", "contact", "nwell"):
            value = getattr(self.geo, attr)
            return self.box(value) if value else None
        raise AttributeError(attr)


class Painter:
    """Rectangles, vias and wires in the top cell, on the 5 nm grid."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def hwire(self, layer, x0, x1, y, w):
        self.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)

    def vwire(self, layer, x, y0, y1, w):
        self.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def mcon(self, x, y, m1=(0.29, 0.29)):
        self.box(kit.MCON, x, y, 0.17, 0.17)
        self.box(kit.MET1, x, y, *m1)

    def via1(self, x, y, m1=(0.32, 0.32), m2=(0.32, 0.32)):
        self.box(kit.VIA, x, y, 0.15, 0.15)
        if m1:
            self.box(kit.MET1, x, y, *m1)
        if m2:
            self.box(kit.MET2, x, y, *m2)

    def via2(self, x, y, m2=(0.37, 0.37), m3=(0.37, 0.37)):
        self.box(kit.VIA2, x, y, 0.2, 0.2)
        if m2:
            self.box(kit.MET2, x, y, *m2)
        if m3:
            self.box(kit.MET3, x, y, *m3)

    def via3(self, x, y, m3=(0.38, 0.38), m4=(0.38, 0.38)):
        self.box(kit.VIA3, x, y, 0.2, 0.2)
        if m3:
            self.box(kit.MET3, x, y, *m3)
        if m4:
            self.box(kit.MET4, x, y, *m4)

    def stack12(self, x, y):
        """met1 to met3 at one point."""
        self.via1(x, y)
        self.via2(x, y)

    def mcon_row(self, x0, x1, y):
        """mcons along a 0.17 li1 ring segment centred on y, from x0 to x1."""
        n = max(1, int((x1 - x0 - 0.17) // 0.36) + 1)
        start = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
        for i in range(n):
            self.box(kit.MCON, snap(start + i * 0.36), y, 0.17, 0.17)

    def mcon_col(self, x, y0, y1):
        n = max(1, int((y1 - y0 - 0.17) // 0.36) + 1)
        start = (y0 + y1) / 2 - (n - 1) * 0.36 / 2
        for i in range(n):
            self.box(kit.MCON, x, snap(start + i * 0.36), 0.17, 0.17)


def draw_kinds(workdir):
    """Generate each kind once; rename the cells so that they cannot clash with another block's."""
    library = kit.draw_devices(KINDS, workdir)
    cells = {cell.name: cell for cell in library.cells}
    inner, geos = {}, {}
    for kind in KINDS:
        cell = cells[kind].references[0].cell
        if not cell.name.startswith(NAME + "_"):
            cell.name = f"{NAME}_{cell.name}"
        inner[kind] = cell
        geos[kind] = Geometry(cell)
    return inner, geos


def draw_ota_fc(workdir, stage="all"):
    """The cell ota_fc and the device cells it references: (cell, [cells]).

    Writes only Magic's device files under workdir. stage ("place", "supplies", "bias", "input", "fold",
    "cmfb" or "all") stops the wiring after that group, for checking the groups one at a time.
    The cell is centred on x = 0 with the vss rail's bottom edge at y = 0."""
    inner, geos = draw_kinds(workdir)
    top = gdstk.Cell(NAME)
    paint = Painter(top)
    devs = {}

    def place(name, kind, x, y=None, bottom=None, topy=None, mirror=False):
        geo = geos[kind]
        if bottom is not None:
            y = bottom - geo.tap[1]
        if topy is not None:
            y = topy - geo.tap[3]
        devs[name] = Dev(top, name, inner[kind], geo, x, y, mirror)
        return devs[name]

    def height(kind):
        return geos[kind].tap[3] - geos[kind].tap[1]

    def half(kind):
        return (geos[kind].tap[2] - geos[kind].tap[0]) / 2

    def pair(name_l, name_r, kind, x, **where):
        """A mirrored pair: name_l at -x, name_r at +x."""
        return place(name_l, kind, -x, **where), place(name_r, kind, x, mirror=True, **where)

    # ---------------------------------------------------------------- rows, bottom up
    y_vss0, y_vss1 = 0.0, RAIL
    r4_bottom = y_vss1 - 0.23
    x_tail = 0.0
    x_b1 = half("n_tail") + GAP + half("n_b")
    x_b0 = x_b1 + 2 * half("n_b") + GAP
    x_sink = 14.0
    # XM3 stands in a centre column through R4, ch34 and R3; the gate tracks cross it on met2
    place("XM3", "n_tail", x_tail, bottom=r4_bottom)
    pair("XMB1", "XMB2", "n_b", x_b1, bottom=r4_bottom)
    # XMB7, a dummy with drain and source on vss, stands opposite the ibias diode, which left
    # ibias and vss 11 aF apart to sink_p and sink_n
    pair("XMB0", "XMB7", "n_b", x_b0, bottom=r4_bottom)
    pair("XM12", "XM13", "n_sink", x_sink, bottom=r4_bottom)
    r4_top = r4_bottom + max(height(k) for k in ("n_b", "n_sink"))

    y_ibias = snap(r4_top + 0.55)
    y_cascn = snap(y_ibias + TRACK)
    r3_bottom = snap(y_cascn + 0.55)
    pair("XM10", "XM11", "n_casc", x_sink, bottom=r3_bottom)
    x_b5 = -(half("n_tail") + GAP + (x_sink - half("n_casc") - half("n_tail") - 2 * GAP) / 2)
    place("XMB5", "n_b5", x_b5, bottom=r3_bottom)
    r3_top = r3_bottom + max(height(k) for k in ("n_casc", "n_b5"))
    assert devs["XM3"].tap[3] <= r3_top, "XM3 must fit the centre column"

    r2_bottom = snap(r3_top + 1.0)
    x_in = 2.5
    # the pfet cascodes stand with their outer drain under the band's output line
    x_out = snap(X_R1 + 2.5 * BAND_PITCH)
    strip = sorted(geos["p_casc"].strips, key=lambda b: b[0])[3]
    x_casc = snap(x_out + (strip[0] + strip[2]) / 2)
    pair("XM8", "XM9", "p_casc", x_casc, bottom=r2_bottom)
    pair("XM1", "XM2", "n_in", x_in, bottom=r2_bottom)
    r2_top = r2_bottom + max(height(k) for k in ("p_casc", "n_in"))

    y_t4 = snap(r2_top + 0.55)          # input gate pads
    y_t3 = snap(y_t4 + TRACK)           # cascode_p
    y_t2 = snap(y_t3 + TRACK)           # cmi
    y_t1 = snap(y_t2 + TRACK)           # bias_p
    r1_top = snap(y_t1 + 0.55 + max(height(k) for k in ("p_fold", "p_cmfb", "p_b34", "p_b6")))
    x_b4 = 2 * half("p_b34") + GAP
    x_fold = x_b4 + half("p_b34") + GAP + half("p_fold")
    x_cmfb = x_fold + half("p_fold") + GAP + half("p_cmfb")
    place("XMB3", "p_b34", 0.0, topy=r1_top)
    place("XMB4", "p_b34", -x_b4, topy=r1_top)
    place("XMB6", "p_b6", x_b4, topy=r1_top, mirror=True)
    pair("XM4", "XM5", "p_fold", x_fold, topy=r1_top)
    pair("XM6", "XM7", "p_cmfb", x_cmfb, topy=r1_top)

    y_vdd0 = snap(r1_top - 0.23)
    y_vdd1 = snap(y_vdd0 + RAIL)

    # switch band: from the centre outward, p half to the left
    band_p = y_vdd1 - 0.23
    x_r1 = X_R1
    order = [("XMR1", 0.0), ("XMS1", 1), ("XMS5", 2), ("XMR3", 3), ("XMS3", 4.0 + 1 / 2.4), ("XMS7", 5 + 1 / 2.4),
             ("XMR0", 6 + 2 / 2.4)]
    mirror_of = {"XMR1": "XMR2", "XMS1": "XMS2", "XMS5": "XMS6", "XMR3": "XMR4", "XMS3": "XMS4", "XMS7": "XMS8",
                 "XMR0": "XMR5"}
    wide = {"XMR3N", "XMR4N", "XMR3P", "XMR4P", "XMR0P"}
    band_x = {}
    for left, k in order:
        x = snap(x_r1 + k * BAND_PITCH)
        for name, sign in ((left, -1), (mirror_of[left], 1)):
            band_x[name] = sign * x
            kind_p = "sp1" if name + "P" in wide else "sp05"
            place(name + "P", kind_p, sign * x, bottom=band_p, mirror=sign > 0)
    band_p_top = band_p + max(height("sp05"), height("sp1"))
    y_tracks = [snap(band_p_top + 0.5 + i * TRACK) for i in range(8)]
    tracks = dict(zip(["p1b", "p2b", "reset_b", "vcm", "cmo", "rst", "p1", "p2"], y_tracks))
    band_n_top = snap(y_tracks[-1] + 0.5 + max(height("sn05"), height("sn1")))
    for name, x in band_x.items():
        kind_n = "sn1" if name + "N" in wide else "sn05"
        place(name + "N", kind_n, x, topy=band_n_top, mirror=x > 0)
    y_vsst0 = snap(band_n_top - 0.23)
    y_vsst1 = snap(y_vsst0 + 1.2)

    # caps
    y_j1 = snap(y_vsst1 + 0.6)      # rop jog
    y_j2 = snap(y_j1 + 0.8)         # rcp jog
    y_cap = snap(y_j2 + 1.8)        # bottom of the cap row's met3
    # The differential load is two capacitors in antiparallel, one a half, so that each output
    # has one bottom plate over the substrate. Their contact strips face each other at the centre.
    gcd = geos["c300"]
    cd = place("XCD1", "c300", -(0.225 + gcd.met3[2]), y_cap - gcd.met3[1])
    place("XCD2", "c300", 0.225 + gcd.met3[2], y_cap - gcd.met3[1], mirror=True)
    g85 = geos["c85"]
    x_c1 = cd.met3[0] - 1.14 - g85.met3[2]
    c1 = place("XC1", "c85", x_c1, y_cap - g85.met3[1])
    place("XC2", "c85", -x_c1, y_cap - g85.met3[1], mirror=True)
    g60 = geos["c60"]
    y_c3 = c1.met3[3] + 1.2
    x_c3 = -19.5
    place("XC3", "c60", x_c3, y_c3 - g60.met3[1])
    place("XC4", "c60", -x_c3, y_c3 - g60.met3[1], mirror=True)
    # the top edge takes in outn's crossing over the load capacitors (met3, 1.45 um above them)
    y_top = snap(max(cd.met3[3] + 1.0, devs["XC3"].met3[3]) + 0.5)
    y_top = max(y_top, snap(cd.met3[3] + CROSSING_CLEARANCE + 0.2))

    plan = dict(y_vss0=y_vss0, y_vss1=y_vss1, y_ibias=y_ibias, y_cascn=y_cascn, y_t1=y_t1, y_t2=y_t2, y_t3=y_t3,
                y_t4=y_t4, y_vdd0=y_vdd0, y_vdd1=y_vdd1, tracks=tracks, y_vsst0=y_vsst0, y_vsst1=y_vsst1,
                y_j1=y_j1, y_j2=y_j2, y_cap=y_cap, y_top=y_top, band_x=band_x, r1_top=r1_top,
                r2_bottom=r2_bottom, r2_top=r2_top, r3_bottom=r3_bottom, r3_top=r3_top, r4_top=r4_top)

    half_pitch = BAND_PITCH / 2
    plan.update(
        band_p_mid=mid(devs["XMS1P"].diff), band_n_mid=mid(devs["XMS1N"].diff),
        inp_x=snap(band_x["XMR1"] + half_pitch),
        bias_p_x=[snap(band_x["XMS3"] + half_pitch), snap(band_x["XMS4"] - half_pitch),
                  snap(band_x["XMR5"] + half_pitch)],
        out_x=snap(-(band_x["XMS5"] - half_pitch)), out_top=snap(c1.met3[1] + 1.0),
        x_rop=23.0, x_rcp=24.0)
    assert abs(devs["XM8"].sx(3) + plan["out_x"]) < 1e-6, "the band's output line must sit over XM8's drain"

    # wells: one n-well over R1, the vdd rail and the pfet switch row, so that no two wells nearly touch
    r1_names = ("XM4", "XM5", "XM6", "XM7", "XMB3", "XMB4", "XMB6")
    wells = [devs[n].nwell for n in r1_names] + [devs[n + "P"].nwell for n in band_x]
    paint.rect(kit.NWELL, min(b[0] for b in wells), min(b[1] for b in wells),
               max(b[2] for b in wells), max(b[3] for b in wells))

    if stage != "place":
        wire(paint, devs, plan, stage)

    paint.rect(kit.BOUNDARY, -EDGE, y_vss0, EDGE, y_top)
    deps = [cell for cell in top.dependencies(True)]
    return top, deps


STAGES = ["supplies", "bias", "input", "fold", "cmfb", "all"]

M1W = 0.26     # met1 tabs and junction lines
M2W = 0.3      # met2 tracks
BUSW = 0.4     # met2 buses over devices
M3W = 0.4      # met3 links


def wire(paint, devs, plan, stage):
    """Wire the placed devices, group by group up to `stage`."""
    upto = STAGES.index(stage) if stage in STAGES else len(STAGES) - 1
    groups = [supplies, bias, input_pair, folding, cmfb]
    for group in groups[:upto + 1]:
        group(paint, devs, plan)
    if upto == len(STAGES) - 1:
        labels(paint, devs, plan)


# ------------------------------------------------------------------ helpers on devices

def bar(paint, dev, where):
    """A met1 bar joining the gate pads on one side; returns its box."""
    pads = dev.pads(where)
    box = (min(p[0] for p in pads), pads[0][1], max(p[2] for p in pads), pads[0][3])
    paint.rect(kit.MET1, *box)
    return box


def tab(paint, dev, where, y, x=None):
    """Gate bar and a met1 tab from it to a met2 track at y, with its via."""
    box = bar(paint, dev, where)
    x = snap((box[0] + box[2]) / 2) if x is None else x
    edge = box[3] if where == "bottom" else box[1]
    paint.vwire(kit.MET1, x, edge, y, M1W)
    paint.via1(x, y)
    return x


def diode(paint, dev, i, where):
    """Tie strip i to the gate on one side (drain to gate)."""
    strip = dev.strips[i]
    pads = dev.pads(where)
    box = (min(p[0] for p in pads), pads[0][1], max(p[2] for p in pads), pads[0][3])
    paint.rect(kit.MET1, *box)
    diff = dev.diff
    if where == "bottom":
        paint.rect(kit.MET1, strip[0], box[1], strip[2], diff[1] + 0.1)
    else:
        paint.rect(kit.MET1, strip[0], diff[3] - 0.1, strip[2], box[3])
    paint.rect(kit.MET1, min(strip[0], box[0]), box[1], max(strip[2], box[2]), box[3])


def bus(paint, points, y, w=BUSW):
    """A met2 bus at y with a via1 on each (dev, strip) point."""
    xs = [dev.sx(i) for dev, i in points]
    for x in xs:
        paint.via1(x, y)
    paint.hwire(kit.MET2, min(xs) - 0.16, max(xs) + 0.16, y, w)
    return xs


def to_rail(paint, dev, indices, y):
    """Extend source strips on met1 to a rail edge at y (above or below the device)."""
    diff = dev.diff
    for i in indices:
        s = dev.strips[i]
        if y > diff[3]:
            paint.rect(kit.MET1, s[0], diff[3] - 0.1, s[2], y)
        else:
            paint.rect(kit.MET1, s[0], y, s[2], diff[1] + 0.1)


def ring_mcons(paint, dev, side):
    """mcons along the top or bottom segment of a device's guard ring."""
    t = dev.tap
    y = t[3] - 0.085 if side == "top" else t[1] + 0.085
    paint.mcon_row(t[0] + 0.1, t[2] - 0.1, y)


def ring_stack(paint, dev, side, x):
    """mcon, via1 and via2 at x on the ring's top or bottom segment: the ring on met3."""
    t = dev.tap
    y = snap(t[3] - 0.085 if side == "top" else t[1] + 0.085)
    paint.mcon(x, y)
    paint.stack12(x, y)
    return y


def mid(box):
    return snap((box[1] + box[3]) / 2)


def rail(paint, y0, y1):
    paint.rect(kit.MET1, -EDGE, y0, EDGE, y1)
    paint.rect(kit.MET2, -EDGE, y0, EDGE, y1)
    kit.cut_array(paint.cell, "met1", -EDGE + 0.2, y0 + 0.2, EDGE - 0.2, y1 - 0.2)


def band_names(plan):
    """Band devices by side: [(base name, x)] from the centre outward, left half then right half."""
    xs = plan["band_x"]
    left = sorted((n for n in xs if xs[n] < 0), key=lambda n: -xs[n])
    right = sorted((n for n in xs if xs[n] > 0), key=lambda n: xs[n])
    return left, right


# ------------------------------------------------------------------ groups

def supplies(paint, devs, plan):
    """Rails, the devices' guard rings and the sources on vdd and vss."""
    rail(paint, plan["y_vss0"], plan["y_vss1"])
    rail(paint, plan["y_vdd0"], plan["y_vdd1"])
    rail(paint, plan["y_vsst0"], plan["y_vsst1"])
    # vss straps up the cell's sides to the top vss line
    for x in (-STRAP_X, STRAP_X):
        paint.vwire(kit.MET3, x, plan["y_vss0"], plan["y_vsst1"], 0.8)
        for y0, y1 in ((plan["y_vss0"], plan["y_vss1"]), (plan["y_vsst0"], plan["y_vsst1"])):
            kit.cut_array(paint.cell, "met2", x - 0.4, y0, x + 0.4, y1)
    # R4 on the vss rail: rings and sources
    for name, sources in (("XM3", (0, 2)), ("XM12", (0, 2)), ("XM13", (0, 2)), ("XMB0", (0,)), ("XMB7", (0, 1)), ("XMB1", (0,)),
                          ("XMB2", (1,))):
        ring_mcons(paint, devs[name], "bottom")
        to_rail(paint, devs[name], sources, plan["y_vss1"] - 0.1)
    # R1 under the vdd rail
    for name, sources in (("XM4", (0, 2, 4)), ("XM5", (0, 2, 4)), ("XM6", (0, 2)), ("XM7", (0, 2)),
                          ("XMB3", (0, 2)), ("XMB4", (0, 2)), ("XMB6", (1,))):
        ring_mcons(paint, devs[name], "top")
        to_rail(paint, devs[name], sources, plan["y_vdd0"] + 0.1)
    # the switch band: pfets over the vdd rail, nfets under the top vss line
    left, right = band_names(plan)
    for name in left + right:
        ring_mcons(paint, devs[name + "P"], "bottom")
        ring_mcons(paint, devs[name + "N"], "top")
    # the inverter's sources: outer strips
    for name, i in (("XMR0", 0),):
        to_rail(paint, devs[name + "N"], (i,), plan["y_vsst0"] + 0.1)
        to_rail(paint, devs[name + "P"], (i,), plan["y_vdd1"] - 0.1)
    # R2 pfet rings to vdd and nfet rings to vss, R3 rings to vss, on met3 straps
    for name, x in (("XM8", snap(devs["XM8"].tap[2] - RING_STRAP)), ("XM9", snap(devs["XM9"].tap[0] + RING_STRAP))):
        y = ring_stack(paint, devs[name], "top", x)
        paint.vwire(kit.MET3, x, y - 0.185, plan["y_vdd0"] + 0.6, M3W)
        paint.via2(x, plan["y_vdd0"] + 0.6, m2=None)
    for name, x in (("XM1", -1.6), ("XM2", 1.6)):
        y = ring_stack(paint, devs[name], "bottom", x)
        paint.vwire(kit.MET3, x, y + 0.185, plan["y_vss1"] - 0.6, M3W)
        paint.via2(x, plan["y_vss1"] - 0.6, m2=None)
    # XMB5: its source (left strip) to its ring, the ring down to the rail
    b5 = devs["XMB5"]
    s = b5.strips[0]
    paint.rect(kit.MET1, s[0], b5.diff[3] - 0.1, s[2], b5.tap[3] - 0.085)
    paint.mcon(snap((s[0] + s[2]) / 2), snap(b5.tap[3] - 0.085))
    x = snap(b5.tap[2] - 0.9)
    y = ring_stack(paint, b5, "bottom", x)
    paint.vwire(kit.MET3, x, y + 0.185, plan["y_vss1"] - 0.6, M3W)
    paint.via2(x, plan["y_vss1"] - 0.6, m2=None)
    for name, x in (("XM10", -18.9), ("XM11", 18.9)):
        y = ring_stack(paint, devs[name], "bottom", x)
        paint.vwire(kit.MET3, x, y + 0.185, plan["y_vss1"] - 0.6, M3W)
        paint.via2(x, plan["y_vss1"] - 0.6, m2=None)


def bias(paint, devs, plan):
    """ibias, bias_p, cascode_p and cascode_n: diodes, gate tracks and their links."""
    yi, yn = plan["y_ibias"], plan["y_cascn"]
    t1, t3 = plan["y_t1"], plan["y_t3"]
    # ibias: every R4 gate, XMB0 as the diode; the track runs to the left edge for the port
    diode(paint, devs["XMB0"], 1, "top")
    xs = [tab(paint, devs[n], "top", yi) for n in ("XMB0", "XMB7", "XMB1", "XMB2", "XM12", "XM13")]
    paint.hwire(kit.MET2, -EDGE, EDGE, yi, M2W)
    # XM3's gate bar is up in the R3 zone: a met3 drop to the track, beside the tail link at x = 0
    m3 = devs["XM3"]
    b = bar(paint, m3, "top")
    x, y = 0.75, mid(b)
    paint.stack12(x, y)
    paint.vwire(kit.MET3, x, y, yi, M3W)
    paint.via2(x, yi)
    # cascode_n: XMB5 is the diode, XMB4 feeds it; R3 gates on the track
    diode(paint, devs["XMB5"], 1, "bottom")
    xs = [tab(paint, devs[n], "bottom", yn) for n in ("XMB5", "XM10", "XM11")]
    paint.hwire(kit.MET2, min(xs) - 0.3, max(xs) + 0.3, yn, M2W)
    b4 = devs["XMB4"]
    x, y = b4.sx(1), mid(b4.diff)
    paint.stack12(x, y)
    paint.vwire(kit.MET3, x, y, yn, M3W)
    paint.via2(x, yn)
    # A blind copy of the link on the right passes inn as the link passes inp.
    paint.vwire(kit.MET3, -x, y, yn, M3W)
    paint.box(kit.MET3, -x, y, 0.37, 0.37)
    paint.via2(-x, yn)
    # bias_p: XMB3 is the diode; XM4, XM5 and XMB4 gates; XMB1 feeds it from R4
    diode(paint, devs["XMB3"], 1, "bottom")
    xs = [tab(paint, devs[n], "bottom", t1) for n in ("XMB3", "XM4", "XM5")]
    # XMB4 (bias_p) and XMB6 (cascode_p) face each other across the centre with different gates.
    # Their tabs sit at mirrored places with an open copy of the other net's tab opposite, so
    # that the inputs below R1 see both nets alike.
    xs.append(tab(paint, devs["XMB4"], "bottom", t1, x=-TAB_OUTER))
    paint.vwire(kit.MET1, TAB_OUTER, t1, devs["XMB4"].pads("bottom")[0][1], M1W)
    paint.via1(TAB_OUTER, t1)
    xs += [x for x in plan["bias_p_x"]]
    reach = max(abs(x) for x in xs) + 0.3
    paint.hwire(kit.MET2, -reach, reach, t1, M2W)
    b1 = devs["XMB1"]
    x, y = b1.sx(1), mid(b1.diff)
    paint.stack12(x, y)
    paint.vwire(kit.MET3, x, y, t1, M3W)
    paint.via2(x, t1)
    # bias_p and cascode_p each rise on a mirrored pair of links, one of them blind at the
    # bottom, so that inp and inn pass the same nets on their way up
    paint.vwire(kit.MET3, -x, y, t1, M3W)
    paint.via2(-x, t1)
    # cascode_p: XMB6 is the diode; XM8 and XM9 gates; XMB2 feeds it
    diode(paint, devs["XMB6"], 0, "bottom")
    xs = [tab(paint, devs["XMB6"], "bottom", t3, x=TAB_INNER)]
    paint.vwire(kit.MET1, -TAB_INNER, t3, devs["XMB4"].pads("bottom")[0][1] - 0.3, M1W)
    paint.via1(-TAB_INNER, t3)
    xs += [tab(paint, devs[n], "top", t3) for n in ("XM8", "XM9")]
    b2 = devs["XMB2"]
    x, y = b2.sx(0), mid(b2.diff)
    x_link = snap(x + 1.7)
    paint.via1(x, y)
    paint.hwire(kit.MET2, x, x_link, y, M2W)
    paint.via2(x_link, y)
    for xl in (x_link, -x_link):
        paint.vwire(kit.MET3, xl, y, t3, M3W)
        paint.via2(xl, t3)
    paint.hwire(kit.MET2, min(xs + [-x_link]) - 0.3, max(xs + [x_link]) + 0.3, t3, M2W)
    # cmi: XM6 and XM7 gates; the track runs to the left edge for the port
    xs = [tab(paint, devs[n], "bottom", plan["y_t2"]) for n in ("XM6", "XM7")]
    paint.hwire(kit.MET2, -EDGE, EDGE, plan["y_t2"], M2W)


def input_pair(paint, devs, plan):
    """Tail: XM1/XM2 sources to XM3's drains; the input gates to their pads at T4."""
    m1, m2, m3 = devs["XM1"], devs["XM2"], devs["XM3"]
    y_lo = plan["r2_bottom"] + 1.5
    bus(paint, [(m1, 0), (m1, 2), (m2, 0), (m2, 2)], y_lo)
    y3 = mid(devs["XM12"].diff)
    bus(paint, [(m3, 1)], y3)
    paint.via2(0.0, y3)
    paint.via2(0.0, y_lo)
    paint.vwire(kit.MET3, 0.0, y3, y_lo, M3W)
    # input gates: tab to T4, a met3 jog in to the riser, met4 up over XMB3, and met3 across
    # to the band's input line. XMB3 is the one R1 device that is its own mirror image; beside
    # it XMB4 and XMB6 have different gates, and a riser over either would see one bias net on
    # one side only.
    t4 = plan["y_t4"]
    y_band = plan["band_p_mid"]
    for dev, x_line in ((m1, plan["inp_x"]), (m2, -plan["inp_x"])):
        x_tab = tab(paint, dev, "top", t4)
        x = snap(math.copysign(RISER_X, x_line))
        plan["riser_" + ("inp" if dev is m1 else "inn")] = x
        y_via = snap(plan["y_vdd0"] - 0.3)
        paint.via2(x_tab, t4)
        paint.hwire(kit.MET3, x_tab, x, t4, M3W)
        paint.via3(x, t4)
        paint.vwire(kit.MET4, x, t4, y_via, M3W)
        paint.via3(x, y_via)
        # across over the band's p row, below its clock tracks
        paint.vwire(kit.MET3, x, y_via, y_band + M3W / 2, M3W)
        paint.hwire(kit.MET3, x, x_line, y_band, M3W)
    # One met2 plate off the vdd rail over the middle of R1, under both risers. XMB4 and XMB6
    # have different gates (bias_p on the left, cascode_p on the right). The plate leaves a
    # hole on each side for the cascode_n link's pad.
    b4 = devs["XMB4"]
    reach = snap(-b4.tap[0])
    y0, y1 = plan["y_t1"] + 0.5, plan["y_vdd0"] + 0.1
    x_hole, y_hole = -b4.sx(1), mid(b4.diff)
    paint.rect(kit.MET2, -reach, y0, reach, y_hole - 0.5)
    paint.rect(kit.MET2, -reach, y_hole + 0.5, reach, y1)
    for x0, x1 in ((-reach, -x_hole - 0.5), (-x_hole + 0.5, x_hole - 0.5), (x_hole + 0.5, reach)):
        paint.rect(kit.MET2, x0, y_hole - 0.5, x1, y_hole + 0.5)


def folding(paint, devs, plan):
    """Folding nodes, outputs and sinks: buses over the devices and the met3 links between rows."""
    y_r1 = plan["r1_top"] - 0.56 - 1.0
    y_lo = plan["r2_bottom"] + 1.5
    y_up = plan["r2_bottom"] + 4.0
    xm10 = devs["XM10"]
    y3_up = xm10.diff[3] - 0.8
    y3_lo = xm10.diff[1] + 0.8
    for side, (m4, m6, m8, m1, m10, m12) in (("p", ("XM4", "XM6", "XM8", "XM1", "XM10", "XM12")),
                                             ("n", ("XM5", "XM7", "XM9", "XM2", "XM11", "XM13"))):
        m4, m6, m8, m1, m10, m12 = (devs[n] for n in (m4, m6, m8, m1, m10, m12))
        # fold: R1 drains, R2 cascode sources and the input drain; the link between the rows sits
        # over XM4's outer drain, clear of the output, vdd-strap and band bias_p links
        bus(paint, [(m6, 1), (m4, 1), (m4, 3)], y_r1)
        xf = m4.sx(1 if side == "p" else 3)
        xs = bus(paint, [(m8, 0), (m8, 2), (m8, 4), (m1, 1)], y_up)
        paint.hwire(kit.MET2, xf, xs[0] if side == "p" else xs[-1], y_up, BUSW)
        paint.via2(xf, y_r1)
        paint.via2(xf, y_up)
        paint.vwire(kit.MET3, xf, y_r1, y_up, M3W)
        # out: cascode drains in R2 and R3, and on up to the band and the capacitors
        bus(paint, [(m8, 1), (m8, 3)], y_lo)
        bus(paint, [(m10, 1), (m10, 3)], y3_up)
        xo = m8.sx(3 if side == "p" else 1)
        paint.via2(xo, y_lo)
        paint.via2(xo, y3_up)
        paint.vwire(kit.MET3, xo, y3_up, plan["out_top"], M3W)
        # sink: R3 cascode sources to the R4 sink drain
        bus(paint, [(m10, 0), (m10, 2), (m10, 4)], y3_lo)
        xs, ys = m12.sx(1), mid(m12.diff)
        paint.stack12(xs, ys)
        paint.via2(xs, y3_lo)
        paint.vwire(kit.MET3, xs, ys, y3_lo, M3W)


def cmfb(paint, devs, plan):
    """The switch band, its tracks, and the links to the capacitors."""
    tr = plan["tracks"]
    left, right = band_names(plan)
    # nets at each switch's inner and outer strip, and its gates (n, p)
    nets = {
        "XMR1": ("inp", "vcm", "rst", "reset_b"), "XMS1": ("vcm", "rop", "p1", "p1b"),
        "XMS5": ("rop", "outp", "p2", "p2b"), "XMR3": ("outp", "vcm", "rst", "reset_b"),
        "XMS3": ("bias_p", "rcp", "p1", "p1b"), "XMS7": ("rcp", "cmo", "p2", "p2b"),
        "XMR0": ("reset_b", None, "rst", "rst"),
        "XMR2": ("inn", "vcm", "rst", "reset_b"), "XMS2": ("vcm", "ron", "p1", "p1b"),
        "XMS6": ("ron", "outn", "p2", "p2b"), "XMR4": ("outn", "vcm", "rst", "reset_b"),
        "XMS4": ("bias_p", "rcn", "p1", "p1b"), "XMS8": ("rcn", "cmo", "p2", "p2b"),
        "XMR5": ("cmo", "bias_p", "rst", "reset_b"),
    }
    lines = {}    # x -> net
    for names, sign in ((left, -1), (right, 1)):
        for name in names:
            inner, outer, gn, gp = nets[name]
            n, p = devs[name + "N"], devs[name + "P"]
            x = plan["band_x"][name]
            # inner strip is the one toward the centre
            i_in, i_out = (1, 0) if sign < 0 else (0, 1)
            for net, i, xl in ((inner, i_in, x - sign * BAND_PITCH / 2), (outer, i_out, x + sign * BAND_PITCH / 2)):
                if net is None:
                    continue
                xl = snap(xl)
                lines[xl] = net
                for dev in (n, p):
                    s = dev.strips[i]
                    d = dev.diff
                    paint.rect(kit.MET1, min(s[0], xl - M1W / 2), d[1], max(s[2], xl + M1W / 2), d[3])
            tab(paint, n, "bottom", tr[gn])
            tab(paint, p, "top", tr[gp])
    y_n = max(devs[n + "N"].diff[3] for n in plan["band_x"])
    y_p = min(devs[n + "P"].diff[1] for n in plan["band_x"])
    yn_mid = plan["band_n_mid"]
    yp_mid = plan["band_p_mid"]
    for xl, net in lines.items():
        paint.vwire(kit.MET1, xl, y_p, y_n, M1W)
        if net in tr:
            paint.via1(xl, tr[net], m1=(M1W, 0.32), m2=None)
    for net in ("p1", "p1b", "p2", "p2b", "rst", "vcm", "cmo"):
        paint.hwire(kit.MET2, -EDGE, EDGE, tr[net], M2W)
    xs = [x for x, net in lines.items() if net == "reset_b"]
    xs += [devs[n + "P"].x for n in plan["band_x"] if nets[n][3] == "reset_b"]
    paint.hwire(kit.MET2, min(xs) - 0.3, max(xs) + 0.3, tr["reset_b"], M2W)
    # down to the amplifier: inputs, bias_p and outputs (met3 from the pfet row's level)
    for xl, net in lines.items():
        if net in ("inp", "inn", "outp", "outn"):
            paint.via1(xl, yp_mid, m1=(M1W, 0.32))
            paint.via2(xl, yp_mid)
        if net == "bias_p":
            paint.via1(xl, yp_mid, m1=(M1W, 0.32))
            paint.via2(xl, yp_mid)
            paint.vwire(kit.MET3, xl, plan["y_t1"], yp_mid, M3W)
            paint.via2(xl, plan["y_t1"])
    # XMR5's bias_p drop has no partner in the left half, where XMR0's outer strip is a supply:
    # a copy open at the top passes fold_p as the drop passes fold_n
    x_outer = max(x for x, net in lines.items() if net == "bias_p")
    paint.vwire(kit.MET3, -x_outer, plan["y_t1"], yp_mid + 0.185, M3W)
    paint.via2(-x_outer, plan["y_t1"])
    # up to the capacitors (met3 from the nfet row's level)
    for xl, net in lines.items():
        up = net in ("rop", "ron", "rcp", "rcn") or (net == "cmo" and xl == min(
            (x for x, n in lines.items() if n == "cmo" and x * xl > 0), key=abs))
        if up:
            paint.via1(xl, yn_mid, m1=(M1W, 0.32))
            paint.via2(xl, yn_mid)
    caps(paint, devs, plan, lines)


def caps(paint, devs, plan, lines):
    """Refresh and sensing nets to the MIM capacitors."""
    yn_mid = plan["band_n_mid"]
    y_cap = plan["y_cap"]
    cd_p, cd_n = devs["XCD1"], devs["XCD2"]
    done_cmo = set()
    for xl, net in sorted(lines.items()):
        sign = -1 if xl < 0 else 1
        c_sense = devs["XC1" if sign < 0 else "XC2"]
        c_ref = devs["XC3" if sign < 0 else "XC4"]
        if net in ("rop", "ron"):
            xt = sign * plan["x_rop"]
            paint.vwire(kit.MET3, xl, yn_mid, plan["y_j1"], M3W)
            paint.via2(xl, plan["y_j1"])
            paint.hwire(kit.MET2, xl, xt, plan["y_j1"], M2W)
            paint.via2(xt, plan["y_j1"])
            paint.vwire(kit.MET3, xt, plan["y_j1"], c_ref.met3[1] + 1.0, M3W)
        if net in ("rcp", "rcn"):
            xt = sign * plan["x_rcp"]
            yv = snap(c_ref.capm[1] - 1.65)
            paint.vwire(kit.MET3, xl, yn_mid, plan["y_j2"], M3W)
            paint.via2(xl, plan["y_j2"])
            paint.hwire(kit.MET2, xl, xt, plan["y_j2"], M2W)
            paint.via2(xt, plan["y_j2"])
            paint.vwire(kit.MET3, xt, plan["y_j2"], yv, M3W)
            top_plate(paint, xt, yv, c_ref, sign)
        if net == "cmo" and sign not in done_cmo:
            # the outer cmo line of the band, under the sensing capacitor's edge
            xc = min((x for x, n in lines.items() if n == "cmo" and x * sign > 0), key=lambda x: abs(x))
            done_cmo.add(sign)
            yv = snap(y_cap - 1.5)
            paint.vwire(kit.MET3, xc, yn_mid, yv, M3W)
            top_plate(paint, xc, yv, c_sense, sign)
    # Each load capacitor's top plate goes to the sensing capacitor's contact beside it on met4.
    # Their bottom contacts cross to the other half's top plate, outn over the top and outp
    # under the bottom, since the two cannot cross on one metal.
    c1, c2 = devs["XC1"], devs["XC2"]
    y0, y1 = snap(y_cap + 3.0), snap(y_cap + 5.0)
    paint.rect(kit.MET4, c1.contact[0], y0, cd_p.plate[0] + 0.5, y1)
    paint.rect(kit.MET4, cd_n.plate[2] - 0.5, y0, c2.contact[2], y1)
    x_in = snap(cd_n.plate[0] + 0.3)
    # Both crossings are on met3. On met4 outp's faced smp's entry into the OTA below it and
    # not smn's, which gave outp 20 aF more to smp than outn to smn.
    over = snap(cd_p.met3[3] + CROSSING_CLEARANCE)
    under = snap(cd_p.met3[1] - CROSSING_CLEARANCE)
    x_p = snap((cd_p.contact[0] + cd_p.contact[2]) / 2)
    x_n = -x_p
    paint.vwire(kit.MET4, x_p, cd_p.contact[3] - 0.2, over + 0.2, 0.4)
    paint.vwire(kit.MET4, x_in, cd_n.plate[3] - 0.2, over + 0.2, 0.4)
    paint.vwire(kit.MET4, x_n, under - 0.2, cd_n.contact[1] + 0.2, 0.4)
    paint.vwire(kit.MET4, -x_in, under - 0.2, cd_p.plate[1] + 0.2, 0.4)
    for x, y in ((x_p, over), (x_in, over), (x_n, under), (-x_in, under)):
        paint.via3(x, y)
    paint.hwire(kit.MET3, x_p - 0.2, x_in + 0.2, over, 0.4)
    paint.hwire(kit.MET3, -x_in - 0.2, x_n + 0.2, under, 0.4)


def top_plate(paint, x, y, cap, sign):
    """via3 at (x, y) below a capacitor, and a met4 arm under it, then up into its top plate."""
    paint.via3(x, y)
    x_in = snap(cap.plate[0] + 0.6 if sign < 0 else cap.plate[2] - 0.6)
    paint.hwire(kit.MET4, x, x_in, y, 0.4)
    paint.vwire(kit.MET4, x_in, y - 0.2, cap.plate[1] + 0.6, 0.6)


def labels(paint, devs, plan):
    """Port labels on metal in the top cell."""
    tr = plan["tracks"]
    x = -EDGE + 0.3
    kit.label(paint.cell, "met1", "vss", x, (plan["y_vss0"] + plan["y_vss1"]) / 2)
    kit.label(paint.cell, "met1", "vdd", x, (plan["y_vdd0"] + plan["y_vdd1"]) / 2)
    for net in ("p1", "p1b", "p2", "p2b", "rst", "vcm", "cmo"):
        kit.label(paint.cell, "met2", net, x, tr[net])
    kit.label(paint.cell, "met2", "cmi", x, plan["y_t2"])
    kit.label(paint.cell, "met2", "ibias", x, plan["y_ibias"])
    yb = plan["band_p_mid"] - 1.0
    kit.label(paint.cell, "met3", "inp", plan["riser_inp"], plan["y_vdd1"])
    kit.label(paint.cell, "met3", "inn", plan["riser_inn"], plan["y_vdd1"])
    kit.label(paint.cell, "met3", "outp", -plan["out_x"], yb)
    kit.label(paint.cell, "met3", "outn", plan["out_x"], yb)


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    root = os.path.dirname(here)
    workdir = os.path.join(root, "build", NAME, "devices")
    out = os.path.join(root, "build", "layout", f"{NAME}.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    top, deps = draw_ota_fc(workdir, os.environ.get("OTA_FC_STAGE", "all"))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *deps)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
