"""Shielded MDAC capacitor array of 6 x 4 MIM units in grounded fences, with the clock route."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# unit and fence
CAP = 11.0
CLEAR = 2.2
CHANNEL = 3.7
# the centre channel carries both halves' column-2 tracks
CENTRE = 6.9
STRIP = 0.5
COLUMNS = 3
ROWS = 4

# clock route and bus bands under the array
CLOCK_VSS = (0.5, 1.5)
CLOCK = (2.0, 4.0)
PLANE_BOTTOM = 4.5
SHIELD = (0.5, 5.2)
BUS = (6.0, 12.0)
VIA_ROW = 7.0
JOIN_LOW = 8.2
JOIN_HIGH = 10.2

# summing node route
LANDING = (7.5, 10.5)
CROSSING = 3.0
DESCENT = 1.6
REACH = 3.4
TONGUE = 1.6

# bottom plate of each active unit of one half by (column, row), column 0 outermost
ACTIVE = {(1, 2): "cf", (1, 1): "cs", (2, 2): "cs", (2, 1): "cf"}
# side of each column's bottom-plate tab, -1 outward and +1 toward the centre
TAB = {0: -1, 1: -1, 2: 1}

HALF_SPAN = CAP / 2 + CLEAR
PITCH = 2 * HALF_SPAN + CHANNEL
COLUMN_X = [-CENTRE / 2 - HALF_SPAN - (COLUMNS - 1 - column) * PITCH for column in range(COLUMNS)]
ROW_Y = [BUS[1] + CHANNEL + HALF_SPAN + row * PITCH for row in range(ROWS)]
LEFT = COLUMN_X[0] - HALF_SPAN - CHANNEL
TOP = ROW_Y[-1] + HALF_SPAN + CHANNEL

# vertical channels of the p half
OUTER = (LEFT, COLUMN_X[0] - HALF_SPAN)
SIDE = (COLUMN_X[0] + HALF_SPAN, COLUMN_X[1] - HALF_SPAN)
MIDDLE = (COLUMN_X[1] + HALF_SPAN, COLUMN_X[2] - HALF_SPAN)
INNER = (COLUMN_X[2] + HALF_SPAN, CENTRE / 2)

# bottom-plate tracks, and the vss strip between them, measured from the unit side
NEAR = STRIP + 0.3 + STRIP / 2
BETWEEN = NEAR + STRIP / 2 + 0.3
FAR = NEAR + 2 * (STRIP + 0.3)
TRACK = {(1, 2): SIDE[1] - FAR, (1, 1): SIDE[1] - NEAR, (2, 2): INNER[0] + FAR, (2, 1): INNER[0] + NEAR}
SUMMING_X = sum(MIDDLE) / 2


def box(x0, y0, x1, y1):
    return gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)))


def add(cell, layer, polygons):
    for polygon in polygons:
        polygon.layer, polygon.datatype = layer
        cell.add(polygon)


def stitch(cell, lower, upper, x0, y0, x1, y1, size=1.0, step=4.0):
    """Via blocks every `step` along the longer side of a strip."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - size) // step) + 1)
    start = (length - (count - 1) * step - size) / 2
    for index in range(count):
        offset = start + index * step
        if horizontal:
            kit.via_stack(cell, lower, upper, x0 + offset, y0, x0 + offset + size, y1)
        else:
            kit.via_stack(cell, lower, upper, x0, y0 + offset, x1, y0 + offset + size)


class Half:
    """Drawing in the p half's coordinates (x < 0); the n half is its mirror image."""

    def __init__(self, cell, side):
        self.cell = cell
        self.sign = 1 if side == "p" else -1
        self.net = {"sm": "sm" + side, "cs": "cs" + side, "cf": "cf" + side}

    def x(self, value):
        return value * self.sign

    def box(self, x0, y0, x1, y1):
        return box(self.x(x0), y0, self.x(x1), y1)

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.cell, layer, self.x(x0), y0, self.x(x1), y1)

    def stack(self, lower, upper, x0, y0, x1, y1):
        left, right = sorted((self.x(x0), self.x(x1)))
        kit.via_stack(self.cell, lower, upper, left, y0, right, y1)

    def stitch(self, lower, upper, x0, y0, x1, y1, size=1.0):
        stitch(self.cell, lower, upper, self.x(x0), y0, self.x(x1), y1, size)

    def label(self, metal, net, x, y):
        kit.label(self.cell, metal, self.net[net], self.x(x), y)


def unit_cells(workdir):
    """The kit's MIM unit, and our unit with its bottom-plate via2 column and met2 tab on +x."""
    size = f"{CAP:g}"
    library = kit.draw_devices({"mdac_array_mim": ("sky130_fd_pr__cap_mim_m3_1",
                                                   {"w": size, "l": size, "nx": 1, "ny": 1})}, workdir)
    mim = next(cell for cell in library.cells if cell.name == "mdac_array_mim")
    flat = mim.copy("flat").flatten()

    def extent(layer):
        return [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == layer]

    (cx0, cy0), (cx1, cy1) = extent(kit.CAPM)[0]
    centre = ((cx0 + cx1) / 2, (cy0 + cy1) / 2)
    # the generator's bottom-plate contact is on +x, and our tab shares that margin
    assert extent(kit.MET3)[0][1][0] - cx1 > 1.0
    plate = min(extent(kit.MET4), key=lambda b: abs((b[0][0] + b[1][0]) / 2 - centre[0]))
    top_half = (plate[1][0] - plate[0][0]) / 2

    unit = gdstk.Cell("mdac_array_unit")
    unit.add(gdstk.Reference(mim, (-centre[0], -centre[1])))
    kit.rect(unit, kit.MET2, CAP / 2 + 0.4, -CAP / 2, HALF_SPAN - 0.5, CAP / 2)
    kit.cut_array(unit, "met2", CAP / 2 + 0.75, -CAP / 2 + 0.1, CAP / 2 + 1.05, CAP / 2 - 0.1)
    return unit, [mim] + list(mim.dependencies(True)), top_half


def draw_units(half, unit, top_half):
    """Place the units; dummies tie their plates to the fence. Returns the active plates."""
    plates = []
    for column, cx in enumerate(COLUMN_X):
        tab = TAB[column] * half.sign
        for row, cy in enumerate(ROW_Y):
            ux = half.x(cx)
            half.cell.add(gdstk.Reference(unit, (ux, cy), rotation=0 if tab > 0 else math.pi,
                                          x_reflection=tab < 0))
            if (column, row) in ACTIVE:
                plates.append(box(ux - top_half, cy - top_half, ux + top_half, cy + top_half))
                continue
            kit.rect(half.cell, kit.MET2, ux + tab * (HALF_SPAN - 0.5), cy - CAP / 2,
                     ux + tab * HALF_SPAN, cy + CAP / 2)
            kit.via_stack(half.cell, "met4", "met5", ux - 2.0, cy - 2.0, ux + 2.0, cy + 2.0)
    return plates


def draw_channels(half):
    """Met2 vss in the channels, tied to the met1 plane and the met3 fence."""
    strips = [(OUTER[0], OUTER[1], []), (MIDDLE[0], MIDDLE[1], []), (SIDE[0], SIDE[0] + STRIP, []),
              (SIDE[1] - STRIP, SIDE[1], [ROW_Y[1], ROW_Y[2]]),
              (SIDE[1] - BETWEEN - STRIP, SIDE[1] - BETWEEN, [ROW_Y[2]]),
              (INNER[0], INNER[0] + STRIP, [ROW_Y[1], ROW_Y[2]]),
              (INNER[0] + BETWEEN, INNER[0] + BETWEEN + STRIP, [ROW_Y[2]])]
    for x0, x1, openings in strips:
        bottom = BUS[1]
        for opening in openings + [TOP + 0.8]:
            upper = min(opening - 0.8, TOP)
            half.rect(kit.MET2, x0, bottom, x1, upper)
            centre = (x0 + x1) / 2
            width = min(1.0, x1 - x0)
            half.stitch("met1", "met3", centre - width / 2, bottom + 0.5,
                        centre + width / 2, upper - 0.5)
            bottom = opening + 0.8

    for cx in COLUMN_X:
        x0, x1 = cx - HALF_SPAN, cx + HALF_SPAN
        for y in [BUS[1]] + [cy + HALF_SPAN for cy in ROW_Y]:
            half.rect(kit.MET2, x0, y, x1, y + CHANNEL)
            half.stitch("met1", "met3", x0 + 1.0, y + CHANNEL / 2 - 0.5, x1 - 1.0, y + CHANNEL / 2 + 0.5)


def draw_bottom_plates(half):
    """Tabs to tracks, tracks to the bus, and the bus across the clock route to the pins.

    Returns the met1 plane opening for the crossover and the met3 shield openings."""
    for column, row in ACTIVE:
        track = TRACK[(column, row)]
        tab_end = COLUMN_X[column] + TAB[column] * (HALF_SPAN - 0.5)
        half.rect(kit.MET2, tab_end, ROW_Y[row] - 0.5, track + math.copysign(STRIP / 2, track - tab_end),
                  ROW_Y[row] + 0.5)

    # cs of column 2 crosses cf of column 2 on met1
    assert ACTIVE[(1, 2)] == ACTIVE[(2, 1)] == "cf" and ACTIVE[(1, 1)] == ACTIVE[(2, 2)] == "cs"
    far_cf, near_cs, far_cs, near_cf = TRACK[(1, 2)], TRACK[(1, 1)], TRACK[(2, 2)], TRACK[(2, 1)]
    width = STRIP / 2
    half.rect(kit.MET2, far_cf - width, VIA_ROW - 0.5, far_cf + width, ROW_Y[2] + 0.5)
    half.rect(kit.MET2, far_cs - width, VIA_ROW - 0.5, far_cs + width, ROW_Y[2] + 0.5)
    half.rect(kit.MET2, near_cs - width, JOIN_HIGH - width, near_cs + width, ROW_Y[1] + 0.5)
    half.rect(kit.MET2, near_cf - width, JOIN_HIGH + 0.6, near_cf + width, ROW_Y[1] + 0.5)
    half.rect(kit.MET2, near_cf - width, JOIN_LOW - width, near_cf + width, JOIN_HIGH - 0.6)
    half.rect(kit.MET2, far_cf - width, JOIN_LOW - width, near_cf + width, JOIN_LOW + width)
    half.rect(kit.MET2, near_cs - width, JOIN_HIGH - width, far_cs + width, JOIN_HIGH + width)
    half.rect(kit.MET1, near_cf - width, JOIN_HIGH - 1.1, near_cf + width, JOIN_HIGH + 1.1)
    half.stack("met1", "met2", near_cf - width, JOIN_HIGH + 0.6, near_cf + width, JOIN_HIGH + 1.1)
    half.stack("met1", "met2", near_cf - width, JOIN_HIGH - 1.1, near_cf + width, JOIN_HIGH - 0.6)
    crossover = half.box(near_cf - width - 0.4, JOIN_HIGH - 1.5, near_cf + width + 0.4, JOIN_HIGH + 1.5)

    # pins
    openings = []
    for track, net in ((far_cf, "cf"), (far_cs, "cs")):
        half.stack("met2", "met3", track - 0.3, VIA_ROW - 0.5, track + 0.3, VIA_ROW + 0.5)
        half.rect(kit.MET3, track - 0.3, 0, track + 0.3, VIA_ROW + 0.5)
        half.label("met3", net, track, 0.3)
        openings.append(half.box(track - 0.8, 0, track + 0.8, VIA_ROW + 1.0))

    # bus stitching under the unit columns, clear of the tracks
    for cx in COLUMN_X:
        for dx in (-4.0, 4.0):
            for y0 in (VIA_ROW - 0.4, BUS[1] - 0.8):
                half.stack("met1", "met4", cx + dx - 0.5, y0, cx + dx + 0.5, y0 + 0.8)
    return crossover, openings


def draw_summing(half, top_half):
    """Summing node on met5 over its four units' inner corners, down to a met4 pin.

    Returns the met5 shapes and the met4 shield opening."""
    # Via4 lands on a met4 tongue beside each plate, because Magic breaks up the plate's
    # via3 contact wherever a via4 sits over it.
    corner_x = (COLUMN_X[1] + top_half, COLUMN_X[2] - top_half)
    corner_y = (ROW_Y[1] + top_half, ROW_Y[2] - top_half)
    for cx, dx in ((corner_x[0], 1), (corner_x[1], -1)):
        for cy, dy in ((corner_y[0], -REACH), (corner_y[1], REACH)):
            half.rect(kit.MET4, cx - dx * 0.05, cy, cx + dx * TONGUE, cy + dy)
            half.stack("met4", "met5", cx + dx * 0.1, cy, cx + dx * TONGUE, cy + dy)
    square = half.box(corner_x[0] + TONGUE, corner_y[0] - REACH,
                      corner_x[1] - TONGUE, corner_y[1] + REACH)
    descent = half.box(SUMMING_X - DESCENT / 2, LANDING[0], SUMMING_X + DESCENT / 2, corner_y[0])
    landing = half.box(SUMMING_X - CROSSING / 2, LANDING[0], SUMMING_X + CROSSING / 2, LANDING[1])
    add(half.cell, kit.MET5, [square, descent])
    half.stack("met4", "met5", SUMMING_X - CROSSING / 2, LANDING[0],
               SUMMING_X + CROSSING / 2, LANDING[1])

    # pin, across the clock route
    half.rect(kit.MET4, SUMMING_X - CROSSING / 2, 0, SUMMING_X + CROSSING / 2, LANDING[1])
    half.label("met4", "sm", SUMMING_X, 0.3)
    opening = half.box(SUMMING_X - CROSSING / 2 - 0.5, 0,
                       SUMMING_X + CROSSING / 2 + 0.5, LANDING[1] + 0.5)
    return [square, descent, landing], opening


def fence_pieces(fence):
    """Fence strips, the vertical ones cut where they cross the horizontal ones."""
    pieces = []
    for polygon in fence:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 - x0 > y1 - y0:
            pieces.append((x0, y0, x1, y1))
        else:
            pieces += [(x0, cy - HALF_SPAN, x1, cy + HALF_SPAN) for cy in ROW_Y]
    return pieces


def draw_fence(cell, fence, lids):
    """Met3 and met4 fence with via3 stitching, and via4 up to the met5 lids over it."""
    add(cell, kit.MET3, gdstk.boolean(fence, [], "or"))
    add(cell, kit.MET4, gdstk.boolean(fence, [], "or"))
    for x0, y0, x1, y1 in fence_pieces(fence):
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            stitch(cell, "met3", "met4", x0 + 0.5, (y0 + y1) / 2 - 0.5, x1 - 0.5, (y0 + y1) / 2 + 0.5)
        else:
            stitch(cell, "met3", "met4", (x0 + x1) / 2 - 0.5, y0 + 0.5, (x0 + x1) / 2 + 0.5, y1 - 0.5)
        length = (x1 - x0) if horizontal else (y1 - y0)
        for index in range(int((length - 1.5) // 5.0) + 1):
            start = 0.5 + index * 5.0
            if horizontal:
                site = box(x0 + start, (y0 + y1) / 2 - 0.75, x0 + start + 1.5, (y0 + y1) / 2 + 0.75)
            else:
                site = box((x0 + x1) / 2 - 0.75, y0 + start, (x0 + x1) / 2 + 0.75, y0 + start + 1.5)
            if not gdstk.boolean(site, lids, "not"):
                (sx0, sy0), (sx1, sy1) = site.bounding_box()
                kit.via_stack(cell, "met4", "met5", sx0, sy0, sx1, sy1)


def clock_shield(cell):
    """Met2 over the clock route, tied to the met1 strip below it and the plane above it."""
    pieces = [(LEFT, -LEFT)]
    for x0, x1 in pieces:
        kit.rect(cell, kit.MET2, x0, SHIELD[0], x1, SHIELD[1])
        for position in range(math.ceil(x0) + 1, math.floor(x1) - 1, 4):
            if min(abs(position - SUMMING_X), abs(position + SUMMING_X)) < 5.0:
                continue
            for y0, y1 in ((CLOCK_VSS[0], CLOCK_VSS[1]), (PLANE_BOTTOM, SHIELD[1])):
                kit.via_stack(cell, "met1", "met2", position, y0 + 0.1, position + 1.0, y1 - 0.1)


def draw_array(workdir):
    unit, device_cells, top_half = unit_cells(workdir)
    cell = gdstk.Cell("mdac_array")

    fence = [box(LEFT, BUS[1], -LEFT, BUS[1] + CHANNEL), box(INNER[0], BUS[1], -INNER[0], TOP)]
    fence += [box(LEFT, cy + HALF_SPAN, -LEFT, cy + HALF_SPAN + CHANNEL) for cy in ROW_Y]
    plates, summing, crossovers, met3_openings, met4_openings = [], [], [], [], []
    for side in ("p", "n"):
        half = Half(cell, side)
        fence += [half.box(x0, BUS[1], x1, TOP) for x0, x1 in (OUTER, SIDE, MIDDLE)]
        plates += draw_units(half, unit, top_half)
        draw_channels(half)
        crossover, openings = draw_bottom_plates(half)
        crossovers.append(crossover)
        met3_openings += openings
        shapes, opening = draw_summing(half, top_half)
        summing += shapes
        met4_openings.append(opening)

    # centre strip between the two halves' tracks
    kit.rect(cell, kit.MET2, -STRIP / 2, BUS[1], STRIP / 2, TOP)
    stitch(cell, "met1", "met3", -STRIP / 2, BUS[1] + 0.5, STRIP / 2, TOP - 0.5)

    # met5 vss over dummies and fences
    clear = gdstk.offset(plates, 2.0, join="miter") + gdstk.offset(summing, 1.7, join="miter")
    lids = gdstk.boolean(box(LEFT, BUS[1], -LEFT, TOP), clear, "not")
    lids = gdstk.offset(gdstk.offset(lids, -0.8, join="miter"), 0.8, join="miter")
    add(cell, kit.MET5, lids)
    draw_fence(cell, fence, lids)

    # planes under the array and over the bus
    add(cell, kit.MET1, gdstk.boolean(box(LEFT, PLANE_BOTTOM, -LEFT, TOP), crossovers, "not"))
    add(cell, kit.MET3, gdstk.boolean(box(LEFT, BUS[0], -LEFT, BUS[1]), met3_openings, "not"))
    shield = box(LEFT, CLOCK_VSS[0] + 0.5, -LEFT, BUS[1])
    add(cell, kit.MET4, gdstk.boolean(shield, met4_openings, "not"))

    # clock route
    kit.rect(cell, kit.MET1, LEFT, CLOCK_VSS[0], -LEFT, CLOCK_VSS[1])
    kit.rect(cell, kit.MET1, LEFT, CLOCK[0], -LEFT, CLOCK[1])
    clock_shield(cell)
    kit.label(cell, "met1", "clkc", LEFT + 0.3, sum(CLOCK) / 2)
    kit.label(cell, "met1", "clkc", -LEFT - 0.3, sum(CLOCK) / 2)
    kit.label(cell, "met1", "vss", LEFT + 0.3, sum(CLOCK_VSS) / 2)

    cell.add(gdstk.rectangle((LEFT, 0), (-LEFT, TOP), layer=kit.BOUNDARY[0], datatype=kit.BOUNDARY[1]))
    return cell, [unit] + device_cells


if __name__ == "__main__":
    build = os.path.join(ROOT, "build")
    top, cells = draw_array(os.path.join(build, "array", "devices"))
    library = gdstk.Library("mdac_array")
    library.add(top, *{cell.name: cell for cell in cells}.values())
    os.makedirs(os.path.join(build, "layout"), exist_ok=True)
    library.write_gds(os.path.join(build, "layout", "mdac_array.gds"))
