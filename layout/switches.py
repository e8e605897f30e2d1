"""One half of the MDAC core switches on generic nets, placed twice (mirrored) by the core."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# device: kind, w, left diffusion net, gate net, right diffusion net
DEVICES = {
    "XMXSN1": ("n", 2, "in", "p2", "cs"),
    "XMXSP1": ("p", 4, "in", "p2b", "cs"),
    "XMXFN1": ("n", 2, "in", "p2", "cf"),
    "XMXFP1": ("p", 4, "in", "p2b", "cf"),
    "XMBXPN1": ("n", 0.42, "in", "p2", "bxn"),
    "XMBXPN2": ("n", 0.42, "vss", "p2b", "bxn"),
    "XMBXPP1": ("p", 0.84, "in", "p2b", "bxp"),
    "XMBXPP2": ("p", 0.84, "vdd", "p2", "bxp"),
    "XMOSN1": ("n", 2, "fb", "p2e", "sm"),
    "XMOSP1": ("p", 4, "fb", "p2eb", "sm"),
    "XMBN1": ("n", 0.42, "fb", "p2e", "obn"),
    "XMBN2": ("n", 0.42, "vss", "p2eb", "obn"),
    "XMBP1": ("p", 0.84, "fb", "p2eb", "obp"),
    "XMBP2": ("p", 0.84, "vdd", "p2e", "obp"),
    "XMFLN1": ("n", 2, "cf", "p1", "fb"),
    "XMFLP1": ("p", 4, "cf", "p1b", "fb"),
    "XMBFPN1": ("n", 0.42, "fb", "p1", "bfn"),
    "XMBFPN2": ("n", 0.42, "vss", "p1b", "bfn"),
    "XMBFPP1": ("p", 0.84, "fb", "p1b", "bfp"),
    "XMBFPP2": ("p", 0.84, "vdd", "p1", "bfp"),
    "XMRA1": ("n", 2, "ref_a", "selp", "cs"),
    "XMRA2": ("p", 4, "ref_a", "selpb", "cs"),
    "XMRB1": ("n", 2, "ref_b", "seln", "cs"),
    "XMRB2": ("p", 4, "ref_b", "selnb", "cs"),
    "XMRC1": ("n", 2, "vcm", "selz", "cs"),
    "XMRC2": ("p", 4, "vcm", "selzb", "cs"),
    "XMBZPN1": ("n", 0.42, "vcm", "selz", "bzn"),
    "XMBZPN2": ("n", 0.42, "vss", "selzb", "bzn"),
    "XMBZPP1": ("p", 0.84, "vcm", "selzb", "bzp"),
    "XMBZPP2": ("p", 0.84, "vdd", "selz", "bzp"),
}

# Body switches on the OTA's nodes are 1 um long, as in mdac_core.sp
LENGTHS = {name: 1 for name in ("XMBXPN1", "XMBXPN2", "XMBXPP1", "XMBXPP2", "XMBN1", "XMBN2", "XMBP1",
                                "XMBP2", "XMBFPN1", "XMBFPN2", "XMBFPP1", "XMBFPP2")}

# Two bands, each an nfet row, a channel and a pfet row, left (outer edge) to right (inner edge).
# The upper band is mirrored so that the pfet rows meet in the middle. Each run is
# (well net, or None for the substrate, and its devices and taps).
BANDS = [
    {"nfets": [(None, ["XMRA1", "XMRB1", "tap:vss"]),
               ("bzn", ["tap:bzn", "XMRC1"]),
               (None, ["XMBZPN1", "XMBZPN2", "tap:vss"]),
               ("bxn", ["tap:bxn", "XMXSN1", "XMXFN1"]),
               (None, ["XMBXPN1", "XMBXPN2", "tap:vss"])],
     "pfets": [("vdd", ["XMRA2", "XMRB2", "XMBZPP1", "XMBZPP2", "tap:vdd"]),
               ("bzp", ["XMRC2", "tap:bzp"]),
               ("vdd", ["XMBXPP1", "XMBXPP2", "tap:vdd"]),
               ("bxp", ["XMXSP1", "XMXFP1", "tap:bxp"])]},
    {"nfets": [(None, ["XMBFPN1", "XMBFPN2", "tap:vss"]),
               ("bfn", ["tap:bfn", "XMFLN1"]),
               (None, ["XMBN1", "XMBN2", "tap:vss"]),
               ("obn", ["XMOSN1", "tap:obn"])],
     "pfets": [("vdd", ["XMBFPP1", "XMBFPP2", "XMBP1", "XMBP2", "tap:vdd"]),
               ("bfp", ["XMFLP1", "tap:bfp"]),
               ("obp", ["XMOSP1", "tap:obp"])]},
]

BOTTOM_PINS = ["ref_a", "ref_b", "vcm", "selp", "selpb", "seln", "selnb", "selz", "selzb",
               "in", "p2", "p2b", "p1", "p1b", "p2e", "p2eb"]
TOP_PINS = ["cs", "cf"]
LEFT_PINS = ["vdd", "vss"]
# storage pair, with sm and fb contacted at opposite ends of the device
SPLIT = {"XMOSN1", "XMOSP1"}
BODY_NETS = ["bxn", "bxp", "obn", "obp", "bfn", "bfp", "bzn", "bzp"]

PITCH = {"n": 1.5, "p": 1.7, "tap": 0.9}
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
ROW_N = 1.5          # nfet origin
FB_PIN_Y = 0.6
DNW_TO_NWELL = 4.5   # nwell.7
DNW_SPACE = 6.3      # dnwell.3
NWELL_SPACE = 1.27   # nwell.2a


def box(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


def via1(cell, x, y):
    """Via from met1 to met2 centred at (x, y), with the long enclosure along y."""
    box(cell, kit.VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, kit.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, kit.MET2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)


def via2(cell, x, y):
    box(cell, kit.VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, kit.MET2, x - 0.14, y - 0.2, x + 0.14, y + 0.2)
    box(cell, kit.MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    box(cell, kit.VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, kit.MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, kit.MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap_column(cell, x, y0, y1, kind):
    """Tap strip 0.41 wide from y0 to y1 with licons, li and met1 up its centre."""
    cx = x + 0.405
    box(cell, kit.TAP, cx - 0.205, y0, cx + 0.205, y1)
    implant = kit.NSDM if kind == "n" else kit.PSDM
    box(cell, implant, cx - 0.33, y0 - 0.125, cx + 0.33, y1 + 0.125)
    count = max(1, int((y1 - y0 - 0.24 + 0.17) // 0.34))
    start = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    for index in range(count):
        cy = start + index * 0.34
        box(cell, kit.LICON, cx - 0.085, cy, cx + 0.085, cy + 0.17)
    li_bottom, li_top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    count = max(1, int((y1 - y0 - 0.12 + 0.19) // 0.36))
    start = (y0 + y1) / 2 - (count * 0.36 - 0.19) / 2
    for index in range(count):
        cy = start + index * 0.36
        box(cell, kit.MCON, cx - 0.085, cy, cx + 0.085, cy + 0.17)
    box(cell, kit.LI1, cx - 0.085, min(li_bottom, start), cx + 0.085, max(li_top, cy + 0.17))
    box(cell, kit.MET1, cx - 0.115, start - 0.06, cx + 0.115, start + count * 0.36 - 0.19 + 0.06)
    return cx, start - 0.06, start + count * 0.36 - 0.19 + 0.06


def metal1_of(device_cell):
    """Left strip, right strip, bottom gate pad and top gate pad of a generated device, as boxes."""
    shapes = []
    for polygon in device_cell.get_polygons(depth=None):
        if (polygon.layer, polygon.datatype) == kit.MET1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    shapes.sort(key=lambda s: s[1])
    pads = [shapes[0], shapes[-1]]
    strips = sorted(shapes[1:-1], key=lambda s: s[0])
    return strips[0], strips[1], pads[0], pads[1]


def bare_device(device):
    """A generated device without its source and drain contacts, and the diffusion licons it had."""
    strip_left, strip_right, _, _ = metal1_of(device)
    low, high = strip_left[1], strip_left[3]
    middle = (strip_left[2] + strip_right[0]) / 2
    bare = gdstk.Cell(device.name + "_split")
    licons = {"left": [], "right": []}
    for polygon in device.get_polygons(depth=None):
        layer = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if layer in (kit.LICON, kit.LI1, kit.MCON, kit.MET1) and y0 > low - 0.05 and y1 < high + 0.05:
            if layer == kit.LICON:
                licons["left" if x1 < middle else "right"].append((x0, y0, x1, y1))
            continue
        bare.add(polygon)
    for side in licons:
        licons[side].sort(key=lambda shape: shape[1])
    return bare, licons


def contact_block(cell, licons, x, y):
    """Licons with li, one mcon and a met1 pad for a via1; returns the pad centre."""
    for x0, y0, x1, y1 in licons:
        box(cell, kit.LICON, x + x0, y + y0, x + x1, y + y1)
    x0, x1 = licons[0][0], licons[0][2]
    y0, y1 = licons[0][1] - 0.08, licons[-1][3] + 0.08
    if y1 - y0 < 0.36:
        y0, y1 = (y0 + y1) / 2 - 0.18, (y0 + y1) / 2 + 0.18
    cx, cy = x + (x0 + x1) / 2, y + (y0 + y1) / 2
    box(cell, kit.LI1, x + x0, y + y0, x + x1, y + y1)
    box(cell, kit.MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(cell, kit.MET1, cx - 0.13, cy - 0.18, cx + 0.13, cy + 0.18)
    return cx, cy


def length(name):
    return LENGTHS.get(name, 0.15)


def size_of(name):
    kind, w = DEVICES[name][:2]
    return kind, w, length(name)


def cell_name(size):
    kind, w, l = size
    name = f"sw_{kind}{str(w).replace('.', 'p')}"
    return name if l == 0.15 else f"{name}_l{str(l).replace('.', 'p')}"


def draw_switch_half(workdir):
    sizes = sorted({size_of(name) for name in DEVICES})
    names = {size: cell_name(size) for size in sizes}
    generators = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
    library = kit.draw_devices({names[size]: (generators[size[0]], {"w": size[1], "l": size[2], "nf": 1,
                                                                     "m": 1, "guard": 0})
                                for size in sizes}, workdir)
    cells = {cell.name: cell for cell in library.cells}
    top = gdstk.Cell("mdac_switches")
    split = {}

    def place_band(index, spec):
        """Devices, wells and riser feet of one band, in the band's own frame."""
        band = {"cell": gdstk.Cell(f"mdac_switches_band{index}"),
                "pfets": gdstk.Cell(f"mdac_switches_pfets{index}")}
        terminals = {"lower": [], "upper": []}   # riser feet (x, y, net); pfet ones in the pfet frame
        shields = {}   # vss met2 line between the fb and sm risers of each storage switch

        # nfets reach up to the channel and pfets down, each riser foot on met2
        def place_device(cell, name, x, y):
            kind, w, left, gate, right = DEVICES[name]
            device = cells[names[size_of(name)]]
            strip_left, strip_right, pad_bottom, pad_top = metal1_of(device)
            half = "lower" if kind == "n" else "upper"
            if name in SPLIT:
                if device.name not in split:
                    split[device.name] = bare_device(device)
                bare, licons = split[device.name]
                cell.add(gdstk.Reference(bare, (x, y)))
                share = max(1, len(licons["left"]) // 3)
                near, far = slice(-share, None), slice(0, share)
                if kind == "p":
                    near, far = far, near
                # sm is contacted at the end next to the channel, fb at the far end and jogged outward
                cx, cy = contact_block(cell, licons["right"][near], x, y)
                via1(cell, cx, cy)
                terminals[half].append((cx, cy, right))
                sm_x = cx
                cx, cy = contact_block(cell, licons["left"][far], x, y)
                jog = cx - 0.6
                box(cell, kit.MET1, jog - 0.16, cy - 0.13, cx, cy + 0.13)
                box(cell, kit.VIA, jog - 0.075, cy - 0.075, jog + 0.075, cy + 0.075)
                box(cell, kit.MET2, jog - 0.14, cy - 0.16, jog + 0.14, cy + 0.16)
                terminals[half].append((jog, cy, left))
                shields[half] = ((jog + sm_x) / 2, cy)
            else:
                cell.add(gdstk.Reference(device, (x, y)))
                for strip, net in ((strip_left, left), (strip_right, right)):
                    cx = x + (strip[0] + strip[2]) / 2
                    cy = y + (strip[3] - 0.16 if kind == "n" else strip[1] + 0.16)
                    via1(cell, cx, cy)
                    terminals[half].append((cx, cy, net))
            # the gate pad left unused is below met1 minimum area on its own
            spare = pad_bottom if kind == "n" else pad_top
            grow = (-0.07, 0.0) if kind == "n" else (0.0, 0.07)
            box(cell, kit.MET1, x + spare[0], y + spare[1] + grow[0], x + spare[2], y + spare[3] + grow[1])
            pad = pad_top if kind == "n" else pad_bottom
            gx = x + (strip_right[0] + strip_right[2]) / 2 + 0.6
            gy = y + (pad[1] + pad[3]) / 2
            box(cell, kit.MET1, x + pad[0], y + pad[1], gx, y + pad[3])
            box(cell, kit.VIA, gx - 0.075, gy - 0.075, gx + 0.075, gy + 0.075)
            box(cell, kit.MET1, gx - 0.16, gy - 0.13, gx + 0.16, gy + 0.13)
            box(cell, kit.MET2, gx - 0.14, gy - 0.16, gx + 0.14, gy + 0.16)
            terminals[half].append((gx, gy, gate))
            return x + (0.73 if kind == "n" else 0.91) + length(name) - 0.15

        def place_tap(cell, net, kind, x, y0, y1, half):
            cx, bottom, top_end = tap_column(cell, x, y0, y1, kind)
            cy = top_end - 0.16 if half == "lower" else bottom + 0.16
            via1(cell, cx, cy)
            terminals[half].append((cx, cy, net))
            return x + 0.61

        def place_items(cell, items, x, y, tall, span, tap_kind, half):
            """Place a run of devices and taps from x; return its diffusion edges and the next free x."""
            left = None
            right = x
            for item in items:
                if item.startswith("tap:"):
                    right = place_tap(cell, item[4:], tap_kind, x, y + span[0], y + span[1], half)
                    left = x + 0.2 if left is None else left
                    x += PITCH["tap"]
                else:
                    kind, w = DEVICES[item][:2]
                    # nfets are aligned at the top and pfets at the bottom, next to the channel
                    right = place_device(cell, item, x, y + (tall - w if kind == "n" else 0))
                    left = (x if kind == "n" else x + 0.18) if left is None else left
                    x += PITCH[kind] + length(item) - 0.15
            return left, right, x

        def tallest(row):
            return max(DEVICES[item][1] for _, items in row for item in items if not item.startswith("tap:"))

        # nfet row: substrate runs between deep n-well pockets
        cell = band["cell"]
        tall_n = tallest(spec["nfets"])
        span_n = (0.44, 0.44 + tall_n)
        dnw_bottom = ROW_N + 0.44 - 0.4 - 1.03
        dnw_top = ROW_N + 0.44 + tall_n + 0.4 + 1.03
        cursor = 0.5
        last_dnw = None
        for well, items in spec["nfets"]:
            if well is None:
                _, _, cursor = place_items(cell, items, cursor, ROW_N, tall_n, span_n, "p", "lower")
                continue
            dnw_left = cursor + 0.4
            if last_dnw is not None:
                dnw_left = max(dnw_left, last_dnw + DNW_SPACE)
            _, diff_right, end = place_items(cell, items, dnw_left + 1.43, ROW_N, tall_n, span_n, "p", "lower")
            dnw_right = max(diff_right + 1.43, dnw_left + 3.0)
            last_dnw = dnw_right
            cursor = max(dnw_right + 0.8, end + 0.3)

            # vdd ring over the pocket edge, tapped on its outer side
            box(cell, kit.DNWELL, dnw_left, dnw_bottom, dnw_right, dnw_top)
            box(cell, kit.NWELL, dnw_left - 0.4, dnw_bottom - 0.4, dnw_left + 1.03, dnw_top + 0.4)
            box(cell, kit.NWELL, dnw_right - 1.03, dnw_bottom - 0.4, dnw_right + 0.4, dnw_top + 0.4)
            box(cell, kit.NWELL, dnw_left - 0.4, dnw_bottom - 0.4, dnw_right + 0.4, dnw_bottom + 1.03)
            box(cell, kit.NWELL, dnw_left - 0.4, dnw_top - 1.03, dnw_right + 0.4, dnw_top + 0.4)
            place_tap(cell, "vdd", "n", dnw_left - 0.09, ROW_N + span_n[0], ROW_N + span_n[1], "lower")
        width = cursor

        # pfet row, drawn in its own frame and lifted over the channel later
        tall_p = tallest(spec["pfets"])
        span_p = (0.5, 0.5 + tall_p)
        cursor = 0.5
        for well, items in spec["pfets"]:
            left, right, _ = place_items(band["pfets"], items, cursor, 0.0, tall_p, span_p, "n", "upper")
            box(band["pfets"], kit.NWELL, left - 0.2, 0.0, right + 0.2, tall_p + 1.0)
            cursor = right + 0.2 + NWELL_SPACE + 0.05

        spans = {"lower": {}, "upper": {}}
        for half in spans:
            for x, _, net in terminals[half]:
                low, high = spans[half].get(net, (x, x))
                spans[half][net] = (min(low, x), max(high, x))
        for half, (x, y) in shields.items():
            terminals[half].append((x, y, "vss"))
            low, high = spans[half].get("vss", (x, x))
            spans[half]["vss"] = (min(low, x), max(high, x))
        band.update(terminals=terminals, shields=shields, spans=spans, width=max(width, cursor),
                    dnw_top=dnw_top, tall_p=tall_p)
        return band

    bands = [place_band(index, spec) for index, spec in enumerate(BANDS)]
    width = round(max(band["width"] for band in bands) + 0.5, 2)

    # met4 columns, each with an x of its own over the whole height: one per net that crosses a
    # channel or a band, or leaves by the top or bottom edge
    tracks = {}
    for index, band in enumerate(bands):
        for half, spans in band["spans"].items():
            for net in spans:
                tracks.setdefault(net, []).append((index, half))
    columns = {}

    # two pins that leave by the same edge keep the core's 0.6 um via pad on one clear of the
    # other's column
    def spacing(net, other):
        same_edge = any(net in edge and other in edge for edge in (BOTTOM_PINS, TOP_PINS))
        return 0.8 if same_edge else 0.7

    def claim(net, prefer, limit=None):
        for step in range(80):
            for x in (prefer + 0.7 * step, prefer - 0.7 * step):
                if limit is not None and x > limit:
                    continue
                if 0.5 <= x <= width - 0.5 and all(abs(x - position) >= spacing(net, other)
                                                   for other, position in columns.items()):
                    columns[net] = round(x, 3)
                    return
        raise RuntimeError(f"no met4 column for {net}")

    # sm crosses at the inner edge and fb among the flip switches, so that neither column
    # passes over a track of the other
    claim("sm", width - 0.5)
    claim("fb", min(low for index, half in tracks["fb"] for low, _ in [bands[index]["spans"][half]["fb"]]))
    # cs and cf rise to the top edge clear of the sm tracks, so that sm couples to neither plate
    sm_start = min(bands[index]["spans"][half]["sm"][0] for index, half in tracks["sm"]) - 1.0
    for net in TOP_PINS:
        claim(net, sm_start, limit=sm_start)
    for net in sorted(tracks):
        if net in columns or not (len(tracks[net]) > 1 or net in BOTTOM_PINS or net in TOP_PINS):
            continue
        xs = sorted(x for index, half in tracks[net] for x in bands[index]["spans"][half][net])
        claim(net, xs[len(xs) // 2])

    def route_band(index, band):
        """Tracks, risers and the pfet row of one band; returns its height and track heights."""
        cell = band["cell"]
        reach = {}
        for half, spans in band["spans"].items():
            for net, (low, high) in spans.items():
                if net in columns:
                    low, high = min(low, columns[net]), max(high, columns[net])
                if index == 0 and half == "lower" and net in LEFT_PINS:
                    low = 0.0
                if half == "lower" and net == "sm":
                    high = width
                if net == "vss":
                    high = width
                low, high = low - 0.2, high + 0.2
                reach[(half, net)] = (max(low, 0.0), min(max(high, low + 0.8), width))

        # sm and fb take the rows next to the devices, where their risers are shortest; the lower
        # vss row also screens the sm track from the fb pin strip beyond the nfet row
        fixed = {"lower": {"vss": 0, "sm": 1, "fb": 2}, "upper": {"sm": 0, "fb": 1, "vss": 2}}
        rows = {}
        for half in ("lower", "upper"):
            occupied = {}
            for net, row in fixed[half].items():
                if (half, net) in reach:
                    rows[(half, net)] = row
                    occupied.setdefault(row, []).append(reach[(half, net)])
            for net in sorted((net for h, net in reach if h == half and (h, net) not in rows),
                              key=lambda net: reach[(half, net)][0]):
                low, high = reach[(half, net)]
                row = 0
                while any(not (high + 0.4 < a or low - 0.4 > b) for a, b in occupied.get(row, [])):
                    row += 1
                rows[(half, net)] = row
                occupied.setdefault(row, []).append((low, high))
        count = {half: 1 + max(row for (h, _), row in rows.items() if h == half) for half in ("lower", "upper")}

        # vertical plan
        terminals = band["terminals"]
        lower_y0 = max(y for _, y, _ in terminals["lower"]) + 0.55
        row_p = lower_y0 + (count["lower"] + count["upper"] - 1) * TRACK_PITCH + 0.7
        row_p = round(max(row_p, band["dnw_top"] + DNW_TO_NWELL), 2)
        upper_y0 = round(row_p + min(y for _, y, _ in terminals["upper"]) - 0.55, 3)
        cell.add(gdstk.Reference(band["pfets"], (0, row_p)))
        track_y = {}
        for (half, net), row in rows.items():
            y = lower_y0 + row * TRACK_PITCH if half == "lower" else upper_y0 - row * TRACK_PITCH
            track_y[(half, net)] = round(y, 3)

        for (half, net), (low, high) in reach.items():
            y = track_y[(half, net)]
            box(cell, kit.MET3, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for half in ("lower", "upper"):
            lift = 0.0 if half == "lower" else row_p
            for x, y, net in terminals[half]:
                y += lift
                ty = track_y[(half, net)]
                box(cell, kit.MET2, x - 0.14, min(y, ty), x + 0.14, max(y, ty))
                via2(cell, x, ty)
        # the lower shield goes on past its track to the end of the fb riser
        if "lower" in band["shields"]:
            x, _ = band["shields"]["lower"]
            box(cell, kit.MET2, x - 0.14, track_y[("lower", "vss")], x + 0.14, track_y[("lower", "fb")] + 0.2)
        band.update(height=round(row_p + band["tall_p"] + 1.5, 2), reach=reach, track_y=track_y)

    for index, band in enumerate(bands):
        route_band(index, band)

    # the upper band is mirrored, with its pfet row just clear of the lower band's
    base = bands[0]["height"] + 0.3
    height = round(base + bands[1]["height"], 2)
    top.add(gdstk.Reference(bands[0]["cell"], (0, 0)))
    top.add(gdstk.Reference(bands[1]["cell"], (0, height), x_reflection=True))

    def cell_y(index, y):
        return round(y if index == 0 else height - y, 3)

    # met4 columns: crossings, bottom and top pins
    pins = {}
    fb_y = cell_y(1, FB_PIN_Y)
    for net, x in columns.items():
        ys = [cell_y(index, bands[index]["track_y"][(half, net)]) for index, half in tracks[net]]
        if net == "fb":
            # fb leaves the inner edge beyond the upper nfet row, away from every sm wire
            ys.append(fb_y)
            box(top, kit.MET3, x, fb_y - 0.2, width, fb_y + 0.2)
            pins[net] = ("met3", width - 0.2, fb_y)
        for y in ys:
            via3(top, x, y)
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if net in BOTTOM_PINS:
            low = 0.0
            pins[net] = ("met4", x, 0.2)
        if net in TOP_PINS:
            high = height
            pins[net] = ("met4", x, height - 0.2)
        box(top, kit.MET4, x - 0.2, low, x + 0.2, high)
    for net in LEFT_PINS:
        pins[net] = ("met3", 0.2, cell_y(0, bands[0]["track_y"][("lower", net)]))
    pins["sm"] = ("met3", width - 0.2, cell_y(1, bands[1]["track_y"][("lower", "sm")]))
    for net in BODY_NETS:
        index, half = tracks[net][0]
        low, high = bands[index]["reach"][(half, net)]
        pins[net] = ("met3", round((low + high) / 2, 3), cell_y(index, bands[index]["track_y"][(half, net)]))
    for net, (metal, x, y) in pins.items():
        kit.label(top, metal, net, x, y)
    box(top, kit.BOUNDARY, 0.0, 0.0, width, height)
    return top


if __name__ == "__main__":
    workdir = os.path.join(ROOT, "build", "switches", "devices")
    cell = draw_switch_half(workdir)
    library = gdstk.Library("mdac_switches")
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.join(ROOT, "build", "layout"), exist_ok=True)
    library.write_gds(os.path.join(ROOT, "build", "layout", "mdac_switches.gds"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"mdac_switches {x1 - x0:.2f} x {y1 - y0:.2f} um")
    metals = {layer: name for name, layer in kit.LABEL.items()}
    for text in sorted(cell.labels, key=lambda label: label.text):
        x, y = text.origin
        print(f"  {text.text:6s} {metals[(text.layer, text.texttype)]} {x:7.3f} {y:7.3f}")
