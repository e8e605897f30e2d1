"""MDAC core: the shielded capacitor array over two mirrored switch halves and the OTA."""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from cap_array import draw_array  # noqa: E402
from ota_fc import draw_ota_fc  # noqa: E402
from switches import draw_switch_half  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Supplies, clocks, selects and references run in a bus under the core, one met2 track a net,
# from the bottom up. Every block drops onto it from its own pins.
# The references sit on either side of vcm between two grounded guards, so that each has the
# same neighbours.
BUS = ["vss", "vdd", "p1", "p1b", "p2", "p2b", "p2e", "p2eb", "selp", "selpb", "seln", "selnb",
       "selz", "selzb", "guard_low", "vrefn", "vcm", "vrefp", "guard_high"]
GUARDS = ("guard_low", "guard_high")
REFERENCES = ("vrefp", "vrefn")
SUPPLY_WIDTH = 1.2
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.9
BUS_BOTTOM = 1.0

# rows
ROW_GAP = 3.0
# between the p half and the OTA, for the OTA's side pins going down to the bus
SIDE_GAP = 7.0
# the array's vss riser, outside the switch halves' supply risers
ARRAY_VSS_RISER = 3.3
# channel between the OTA row and the array: cfp's track, csp's shielded track, then smp's
CHANNEL = 10.0
CF_TRACK = 2.0
CS_TRACK = 4.5
SM_TRACK = 7.5
# smp's drop beside the storage pair, in the side gap
SM_DROP = 2.4
# smp crosses the OTA on met4 between its side pins' clock tracks and its top vss line
OTA_ENTRY = 57.8
# the entry's shield over the band's outer switches, from clear of the cmo line to the vss strap,
# and from 0.4 um below the entry to 1.2 um above it, over the nfets' inner strips (reset_b on
# the left, cmo on the right), which a shield of the entry's own height left 10 and 12 aF apart
ENTRY_SHIELD = (21.7, 28.0)
ENTRY_SHIELD_BELOW = 0.4
ENTRY_SHIELD_ABOVE = 1.2
# height of the csp plate under smp's stub, in um: about 0.3 fF an um
COMPENSATION = 0.4
# where the csp shield rises to the array's clock shield, clear of the array's plate pins
SHIELD_TIE = 10.0
OUTER_SHIELD_TIE = 30.0
# the grounded bar over outn's crossing: height above the OTA and half length, in um. At 1.5 um
# above the OTA it gave outn 35 aF more to vss than outp, at 2.5 um 12 aF less.
CROSSING_BAR = (2.0, 1.8)

# net names of a switch half's generic pins on each side
HALF_NETS = {
    "p": {"in": "inp", "cs": "csp", "cf": "cfp", "sm": "smp", "fb": "fbp", "ref_a": "vrefp", "ref_b": "vrefn"},
    "n": {"in": "inn", "cs": "csn", "cf": "cfn", "sm": "smn", "fb": "fbn", "ref_a": "vrefn", "ref_b": "vrefp"},
}


def pins(cell):
    """Labels of a cell's own: text -> list of (x, y, metal)."""
    metal_of = {layer: metal for metal, layer in kit.LABEL.items()}
    found = {}
    for text in cell.labels:
        metal = metal_of.get((text.layer, text.texttype))
        if metal is not None:
            found.setdefault(text.text, []).append((text.origin[0], text.origin[1], metal))
    return found


def shape_at(cell, layer, x, y):
    """Bounding box of the shape on a layer of the flattened cell that holds the point."""
    for polygon in cell.copy(cell.name + "_flat").flatten().polygons:
        if (polygon.layer, polygon.datatype) == layer and polygon.contain(x, y):
            return polygon.bounding_box()
    raise ValueError(f"nothing on {layer} at ({x}, {y}) in {cell.name}")


def bus_track(net):
    """(centre y, width) of a net's bus track."""
    y = BUS_BOTTOM
    for name in BUS:
        width = SUPPLY_WIDTH if name in ("vss", "vdd") else TRACK_WIDTH
        if name == net:
            return y + width / 2, width
        y += width + (TRACK_PITCH - TRACK_WIDTH)
    raise KeyError(net)


def bus_top():
    centre, width = bus_track(BUS[-1])
    return centre + width / 2


def drop(cell, metal, x, y_from, net, width=0.4):
    """A vertical wire on met3 or met4 from y_from down to the net's track, with its via stack."""
    centre, _ = bus_track(net)
    # The upper reference's drops and vcm's run on, open, clear across the lower reference's
    # track, so that both references see the same drops beside them and the same crossings.
    # Ending on its centre line left vrefn 13 aF short of vrefp to vcm.
    if net in REFERENCES + ("vcm",):
        bottom, run_on = min(bus_track(ref)[0] for ref in REFERENCES), 0.6
    else:
        bottom, run_on = centre, 0.3
    kit.rect(cell, kit.METAL_LAYER[metal], x - width / 2, bottom - run_on, x + width / 2, y_from)
    kit.via_stack(cell, "met2", metal, x - 0.3, centre - 0.3, x + 0.3, centre + 0.3)


def draw_mdac_core(workdir):
    core = gdstk.Cell("mdac_core")
    array, _ = draw_array(os.path.join(workdir, "array"))
    half = draw_switch_half(os.path.join(workdir, "switches"))
    ota, _ = draw_ota_fc(os.path.join(workdir, "ota_fc"))

    (ota_x0, ota_y0), (_, ota_y1) = ota.bounding_box()
    _, (half_w, half_h) = half.bounding_box()
    (array_x0, _), _ = array.bounding_box()
    half_pins = pins(half)

    # placement
    ota_bottom = bus_top() + ROW_GAP
    ota_top = ota_bottom + (ota_y1 - ota_y0)
    half_bottom = ota_top - half_h
    half_left = ota_x0 - SIDE_GAP - half_w
    array_bottom = ota_top + CHANNEL
    core.add(gdstk.Reference(array, (0, array_bottom)))
    core.add(gdstk.Reference(ota, (0, ota_bottom - ota_y0)))
    core.add(gdstk.Reference(half, (half_left, half_bottom)))
    core.add(gdstk.Reference(half, (-half_left, half_bottom), rotation=math.pi, x_reflection=True))

    def place_half(side, x, y):
        return (half_left + x if side == "p" else -(half_left + x), half_bottom + y)

    # bus
    left = min(array_x0, half_left) - ARRAY_VSS_RISER - 1.0
    right = -left
    for net in BUS:
        centre, width = bus_track(net)
        kit.rect(core, kit.MET2, left, centre - width / 2, right, centre + width / 2)
        if net not in GUARDS:
            kit.label(core, "met2", net, left + 0.3, centre)

    # switch halves: bottom pins onto the bus, plates up to the array, ports labelled in place
    for side in ("p", "n"):
        names = HALF_NETS[side]
        sign = 1 if side == "p" else -1
        for pin, places in half_pins.items():
            net = names.get(pin, pin)
            for x, y, metal in places:
                gx, gy = place_half(side, x, y)
                if net in BUS and y < 0.5:
                    drop(core, metal, gx, gy + 0.2, net)
                elif pin in ("in", "fb"):
                    kit.label(core, metal, net, gx, gy)

        # supplies leave by the outer edge on met3, vss nearer, vdd's stub passing above its riser
        for pin, riser in (("vss", 0.9), ("vdd", 2.1)):
            x, y, _ = half_pins[pin][0]
            gx, gy = place_half(side, 0.0, y)
            outer = gx - sign * riser
            x0, x1 = sorted((outer - sign * 0.2, gx))
            kit.rect(core, kit.MET3, x0, gy - 0.2, x1, gy + 0.2)
            drop(core, "met3", outer, gy + 0.2, pin)
            if pin == "vss":
                for guard in GUARDS:
                    centre, _ = bus_track(guard)
                    kit.via_stack(core, "met2", "met3", outer - 0.3, centre - 0.3, outer + 0.3, centre + 0.3)

    # array supplies, clock route and summing nodes
    array_pins = pins(array)
    ota_pins = pins(ota)
    # the array's vss drops outside the p half's supply risers
    for x, y, metal in array_pins["vss"]:
        gx, gy = x, array_bottom + y
        outer = half_left - ARRAY_VSS_RISER
        kit.via_stack(core, "met1", "met3", gx - 0.9, gy - 0.4, gx + 0.3, gy + 0.4)
        kit.rect(core, kit.MET3, outer - 0.3, gy - 0.3, gx, gy + 0.3)
        drop(core, "met3", outer, gy, "vss", width=0.6)
    x, y, metal = array_pins["clkc"][0]
    kit.label(core, metal, "clkc", x, array_bottom + y)

    for side in ("p", "n"):
        sign = -1 if side == "p" else 1
        names = HALF_NETS[side]
        cf_x, _, _ = array_pins[names["cf"]][0]
        cs_x, _, _ = array_pins[names["cs"]][0]
        sm_x, _, _ = array_pins[names["sm"]][0]
        cf_to, _ = place_half(side, half_pins["cf"][0][0], 0)
        cs_to, _ = place_half(side, half_pins["cs"][0][0], 0)
        cf_y = array_bottom - CF_TRACK
        cs_y = array_bottom - CS_TRACK
        sm_y = array_bottom - SM_TRACK

        # cfp: met3 track at the top of the channel, down to the half on met4
        kit.rect(core, kit.MET3, cf_x - 0.3, cf_y - 0.3, cf_x + 0.3, array_bottom + 0.1)
        kit.rect(core, kit.MET3, min(cf_x, cf_to) - 0.3, cf_y - 0.3, max(cf_x, cf_to) + 0.3, cf_y + 0.3)
        kit.via_stack(core, "met3", "met4", cf_to - 0.3, cf_y - 0.3, cf_to + 0.3, cf_y + 0.3)
        kit.rect(core, kit.MET4, cf_to - 0.2, ota_top - 0.1, cf_to + 0.2, cf_y)

        # csp: met2 under a grounded met3 strip where smp crosses, down to the half on met4
        kit.rect(core, kit.MET3, cs_x - 0.3, cs_y - 0.3, cs_x + 0.3, array_bottom + 0.1)
        kit.via_stack(core, "met2", "met3", cs_x - 0.3, cs_y - 0.3, cs_x + 0.3, cs_y + 0.3)
        kit.rect(core, kit.MET2, min(cs_x, cs_to) - 0.3, cs_y - 0.2, max(cs_x, cs_to) + 0.3, cs_y + 0.2)
        kit.via_stack(core, "met2", "met4", cs_to - 0.3, cs_y - 0.3, cs_to + 0.3, cs_y + 0.3)
        kit.rect(core, kit.MET4, cs_to - 0.2, ota_top - 0.1, cs_to + 0.2, cs_y)
        # The strip is tied to the array's clock shield (met2, vss) through a riser. Under smp's
        # stub it gives way to a csp plate, which restores the gain of two against the wiring
        # between each output and its summing node (about 0.25 fF, extracted).
        shield_x0 = min(cs_x, cs_to) + 1.0
        shield_x1 = max(cs_x, cs_to) - 1.0
        plate_x0, plate_x1 = sm_x - 1.5, sm_x + 1.5
        for x0, x1 in ((shield_x0, plate_x0 - 0.4), (plate_x1 + 0.4, shield_x1)):
            kit.rect(core, kit.MET3, x0, cs_y - 0.7, x1, cs_y + 0.7)
        kit.rect(core, kit.MET3, plate_x0, cs_y - COMPENSATION / 2, plate_x1, cs_y + COMPENSATION / 2)
        kit.via_stack(core, "met2", "met3", sm_x - 0.3, cs_y - 0.2, sm_x + 0.3, cs_y + 0.2)
        # outn's crossing over the load capacitors lies under the csp and csn risers, while
        # outp's crossing under them faces the OTA's top vss line. A grounded bar over outn's,
        # tied to both shield strips, gives the two crossings the same surroundings.
        bar_x = sign * CROSSING_BAR[1]
        kit.rect(core, kit.MET3, min(0, bar_x), ota_top + CROSSING_BAR[0] - 0.3, max(0, bar_x), ota_top + CROSSING_BAR[0] + 0.3)
        kit.rect(core, kit.MET3, bar_x - 0.3, ota_top + CROSSING_BAR[0] - 0.3, bar_x + 0.3, cs_y)
        # the plate cuts the strip in two, so each piece has its own riser
        for tie_x in (sign * SHIELD_TIE, sign * OUTER_SHIELD_TIE):
            kit.rect(core, kit.MET3, tie_x - 0.3, cs_y, tie_x + 0.3, array_bottom + 1.2)
            kit.via_stack(core, "met2", "met3", tie_x - 0.3, array_bottom + 0.6, tie_x + 0.3, array_bottom + 1.2)

        # smp: met4 from the array down to its track, then down the side gap past the storage
        # pair and over the OTA above its side pins, to the input's met3 riser
        (in_x0, _), (in_x1, in_top) = shape_at(ota, kit.MET3, *ota_pins["inp" if side == "p" else "inn"][0][:2])
        in_x = (in_x0 + in_x1) / 2
        in_top += ota_bottom - ota_y0
        entry_y = ota_bottom - ota_y0 + OTA_ENTRY
        drop_x = place_half(side, half_w, 0)[0] - sign * SM_DROP
        kit.rect(core, kit.MET4, sm_x - 1.5, sm_y - 0.5, sm_x + 1.5, array_bottom + 0.1)
        kit.rect(core, kit.MET4, min(drop_x, sm_x) - 0.5, sm_y - 0.5, max(drop_x, sm_x) + 0.5, sm_y + 0.5)
        kit.rect(core, kit.MET4, drop_x - 0.25, entry_y - 0.25, drop_x + 0.25, sm_y)
        kit.rect(core, kit.MET4, min(drop_x, in_x) - 0.25, entry_y - 0.25, max(drop_x, in_x) + 0.25, entry_y + 0.25)
        kit.rect(core, kit.MET4, in_x - 0.25, in_top - 0.4, in_x + 0.25, entry_y)
        kit.via_stack(core, "met3", "met4", in_x0, in_top - 0.4, in_x1, in_top)
        sm_pin = half_pins["sm"][0]
        _, sm_pin_y = place_half(side, sm_pin[0], sm_pin[1])
        kit.via_stack(core, "met3", "met4", drop_x - 0.3, sm_pin_y - 0.2, drop_x + 0.3, sm_pin_y + 0.2)
        edge = place_half(side, half_w, 0)[0]
        kit.rect(core, kit.MET3, min(edge, drop_x) - 0.05, sm_pin_y - 0.2, max(edge, drop_x) + 0.05, sm_pin_y + 0.2)
        kit.label(core, "met4", names["sm"], sm_x, sm_y)
        # Over the band's outer ends the halves differ (the reset inverter on the left, XMR5 on the
        # right), so a met3 strip from the OTA's vss strap lies under each entry there.
        x0, x1 = sorted((sign * ENTRY_SHIELD[0], sign * ENTRY_SHIELD[1]))
        kit.rect(core, kit.MET3, x0, entry_y - ENTRY_SHIELD_BELOW, x1, entry_y + ENTRY_SHIELD_ABOVE)

    # OTA: side pins down to the bus in the gaps on both sides, the rest are ports in place.
    # The right-hand risers carry no current of note; they are there so that smn's drop passes
    # the same clock risers as smp's.
    side_nets = [net for net in ("vss", "vdd", "p1", "p1b", "p2", "p2b", "vcm") if net in ota_pins]
    for k, net in enumerate(side_nets):
        x, y, metal = ota_pins[net][0]
        gy = ota_bottom - ota_y0 + y
        lower = "met1" if metal == "met1" else "met2"
        for sign in (1, -1):
            riser = sign * (ota_x0 - 0.9 * (k + 1))
            x0, x1 = sorted((sign * (ota_x0 - 0.9 * (k + 1) - 0.3), sign * (ota_x0 + 0.1)))
            kit.rect(core, kit.METAL_LAYER[lower], x0, gy - 0.2, x1, gy + 0.2)
            kit.via_stack(core, lower, "met3", riser - 0.3, gy - 0.3, riser + 0.3, gy + 0.3)
            drop(core, "met3", riser, gy, net)
    for net in ("outp", "outn", "cmo", "cmi", "ibias", "rst"):
        x, y, metal = ota_pins[net][0]
        kit.label(core, metal, net, x, ota_bottom - ota_y0 + y)

    return core


def write(top, path):
    library = gdstk.Library(top.name)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    build = os.path.join(ROOT, "build")
    ota, _ = draw_ota_fc(os.path.join(build, "layout_work", "ota_alone"))
    write(ota, os.path.join(build, "layout", "ota_fc.gds"))
    write(draw_mdac_core(os.path.join(build, "layout_work")), os.path.join(build, "layout", "mdac_core.gds"))
