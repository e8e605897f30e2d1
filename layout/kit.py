"""SKY130 layers, via stacks and the kit's devices drawn by Magic's generators."""
import os
import subprocess

import gdstk

# GDS layer, datatype
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
BOUNDARY = (235, 4)

# text layers for port and net labels
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
METAL_LAYER = {"li1": LI1, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4, "met5": MET5}
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# cut between a metal and the one above: layer, size, spacing, enclosure below, enclosure above
CUTS = {
    "li1": (MCON, 0.17, 0.19, 0.0, 0.06),
    "met1": (VIA, 0.15, 0.17, 0.085, 0.085),
    "met2": (VIA2, 0.2, 0.2, 0.085, 0.065),
    "met3": (VIA3, 0.2, 0.2, 0.09, 0.065),
    "met4": (VIA4, 0.8, 0.8, 0.19, 0.31),
}

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, metal, text, x, y):
    layer, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def cut_array(cell, lower, x0, y0, x1, y1):
    """Fill the rectangle with the cuts from `lower` to the metal above, each metal enclosing them."""
    layer, size, space, enc_low, enc_high = CUTS[lower]
    enc = max(enc_low, enc_high)
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * enc + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * enc + space) // pitch))
    span_x = nx * pitch - space
    span_y = ny * pitch - space
    left = (x0 + x1 - span_x) / 2
    bottom = (y0 + y1 - span_y) / 2
    for i in range(nx):
        for j in range(ny):
            cx = round(left + i * pitch, 3)
            cy = round(bottom + j * pitch, 3)
            rect(cell, layer, cx, cy, cx + size, cy + size)


def via_stack(cell, lower, upper, x0, y0, x1, y1):
    """Pads on every metal from `lower` to `upper` over the rectangle, with cuts between them.

    The rectangle must be large enough for one cut of each kind with its enclosures
    (0.5 um square up to met4, 1.5 um with met5)."""
    first = METALS.index(lower)
    last = METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(cell, METAL_LAYER[metal], x0, y0, x1, y1)
    for metal in METALS[first:last]:
        cut_array(cell, metal, x0, y0, x1, y1)


def draw_devices(devices, workdir):
    """Draw kit devices with Magic's generators in one batch run.

    devices maps a cell name of ours to (generator, parameters), for example
    "ota_m1": ("sky130_fd_pr__nfet_01v8", {"w": 10, "l": 1, "nf": 2, "guard": 1}).
    Returns a gdstk library in which each name is a cell holding that one device."""
    os.makedirs(workdir, exist_ok=True)
    # Magic loads a cell that an earlier run saved here and then writes it empty, so old views go
    for name in devices:
        for suffix in (".mag", ".gds"):
            if os.path.exists(os.path.join(workdir, name + suffix)):
                os.remove(os.path.join(workdir, name + suffix))
    lines = []
    for name, (generator, params) in devices.items():
        args = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [f"load {name}", "box 0 0 0 0",
                  f"magic::gencell sky130::{generator} {name}_dev {args}", f"save {name}"]
    # gds write writes the loaded cell and what it holds, so each device gets its own file
    for name in devices:
        lines += [f"load {name}", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    script = os.path.join(workdir, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                         cwd=workdir, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"magic failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    library = gdstk.Library()
    seen = {}
    for name in devices:
        path = os.path.join(workdir, f"{name}.gds")
        if not os.path.exists(path):
            raise RuntimeError(f"magic wrote no {path}:\n{run.stdout[-2000:]}")
        for cell in gdstk.read_gds(path).cells:
            if cell.name not in seen:
                seen[cell.name] = cell
                library.add(cell)
    for name in devices:
        if name not in seen:
            raise RuntimeError(f"no cell {name} in what magic wrote")
    return library
