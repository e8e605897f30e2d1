#!/usr/bin/env python3
"""Coupling of each half of the drawn core against its mirror, from Magic's flat extraction."""
import argparse
import itertools
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# mirror pairs of each cell, p half first
OTA_PAIRS = [("inp", "inn"), ("outp", "outn"), ("fold_p", "fold_n"), ("sink_p", "sink_n"),
             ("refresh_out_p", "refresh_out_n"), ("refresh_cm_p", "refresh_cm_n")]
OTA_SHARED = ["bias_p", "cascode_p", "cascode_n", "tail", "reset_b", "ibias", "cmo", "cmi",
              "p1", "p1b", "p2", "p2b", "rst", "vcm", "vdd", "vss"]

CORE_PAIRS = [("smp", "smn"), ("outp", "outn"), ("inp", "inn"), ("csp", "csn"), ("cfp", "cfn"),
              ("fbp", "fbn"), ("vrefp", "vrefn"),
              ("bxnp", "bxnn"), ("bxpp", "bxpn"), ("obnp", "obnn"), ("obpp", "obpn"),
              ("bfnp", "bfnn"), ("bfpp", "bfpn"), ("bznp", "bznn"), ("bzpp", "bzpn")]
CORE_PAIRS += [("xota_" + p, "xota_" + n) for p, n in OTA_PAIRS[2:]]
CORE_SHARED = ["xota_" + net for net in OTA_SHARED[:5]]
CORE_SHARED += ["ibias", "cmo", "cmi", "p1", "p1b", "p2", "p2b", "p2e", "p2eb", "clkc", "rst",
                "selp", "selpb", "seln", "selnb", "selz", "selzb", "vcm", "vdd", "vss"]

CELLS = {"ota_fc": (OTA_PAIRS, OTA_SHARED), "mdac_core": (CORE_PAIRS, CORE_SHARED)}

CLOCKS = {"p1", "p1b", "p2", "p2b", "p2e", "p2eb", "clkc"}
LIMIT_AF = 10.0
CLOCK_LIMIT_AF = 5.0

DEVICE = re.compile(r"^X\S+(\s+\S+)+\s+sky130_fd_pr__\S+(\s+\w+=\S+)*$")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)$")
FLOATING = re.compile(r"^R\S*\s+(\S+)\s+0\s+1e15$")
# Magic names an unlabelled net after its lower left corner, net_X_Y_LAYER with n for minus
PLACE = re.compile(r"^net_(n?\d+(?:_\d+)?)_(n?\d+(?:_\d+)?)_(\w+)$")


class TableError(Exception):
    pass


def parse(lines):
    """Coupling between each two nets in aF, keyed by the sorted pair; the set of nets; and the
    floating nets."""
    coupling, nets, floating = {}, set(), set()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith(".ends"):
            continue
        if line.startswith(".subckt"):
            nets.update(line.split()[2:])
            continue
        if line.startswith("+"):
            raise TableError(f"line {number}: continuation lines are not read: {line}")
        if DEVICE.match(line):
            nets.update(word for word in line.split()[1:] if "=" not in word and not word.startswith("sky130_"))
            continue
        match = FLOATING.match(line)
        if match:
            floating.add(match.group(1))
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise TableError(f"line {number}: cannot read: {line}")
        a, b, value = match.group(1), match.group(2), float(match.group(3))
        if "0" in (a, b):
            raise TableError(f"line {number}: capacitance to node 0: {line}")
        nets.update((a, b))
        if a != b:
            key = tuple(sorted((a, b)))
            coupling[key] = coupling.get(key, 0.0) + value * 1e18
    return coupling, nets, floating


def floating_pairs(floating):
    """Pair unlabelled floating pieces that sit at one height on one layer, left with right."""
    rows = {}
    for net in floating:
        match = PLACE.match(net)
        if not match:
            raise TableError(f"floating net with no place in its name: {net}")
        rows.setdefault((match.group(2), match.group(3)), []).append(net)
    pairs = []
    for key, nets in sorted(rows.items()):
        left = [net for net in nets if PLACE.match(net).group(1).startswith("n")]
        right = [net for net in nets if not PLACE.match(net).group(1).startswith("n")]
        if len(left) != 1 or len(right) != 1:
            raise TableError("floating nets with no mirror: " + " ".join(sorted(nets)))
        pairs.append((left[0], right[0]))
    return pairs


def mirror_map(pairs, shared):
    mirror = {net: net for net in shared}
    for p, n in pairs:
        mirror[p], mirror[n] = n, p
    return mirror


def rows(coupling, nets, pairs, shared):
    """One row for each distinct comparison: (left, right, c_left, c_right, limit)."""
    mirror = mirror_map(pairs, shared)
    unmapped = sorted(nets - set(mirror))
    if unmapped:
        raise TableError("nets with no mirror: " + " ".join(unmapped))
    missing = sorted(set(mirror) - nets)
    if missing:
        raise TableError("mirror map nets not in the netlist: " + " ".join(missing))

    def c(a, b):
        return coupling.get(tuple(sorted((a, b))), 0.0)

    table, seen = [], set()
    for (m, m_mirror), a in itertools.product(pairs, sorted(mirror)):
        a_mirror = mirror[a]
        if {a, a_mirror} == {m, m_mirror}:
            continue
        limit = CLOCK_LIMIT_AF if a in CLOCKS else LIMIT_AF
        for left, right in (((a, m), (a_mirror, m_mirror)), ((a, m_mirror), (a_mirror, m))):
            key = frozenset((frozenset(left), frozenset(right)))
            if key in seen:
                continue
            seen.add(key)
            c_left, c_right = c(*left), c(*right)
            if c_left == 0.0 and c_right == 0.0:
                continue
            table.append((left, right, c_left, c_right, limit))
    return table


def format_table(cell, table):
    lines = [f"{cell}", f"{'net':>24} {'to':>16} {'aF':>9} | {'mirror':>24} {'to':>16} {'aF':>9} "
                        f"{'diff':>8} {'limit':>6}"]
    misses = 0
    for left, right, c_left, c_right, limit in table:
        diff = c_left - c_right
        miss = abs(diff) > limit
        misses += miss
        lines.append(f"{left[0]:>24} {left[1]:>16} {c_left:9.1f} | {right[0]:>24} {right[1]:>16} {c_right:9.1f} "
                     f"{diff:8.1f} {limit:6.0f}{'  MISS' if miss else ''}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--all", action="store_true", help="print rows within their limit too")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    total, compared = 0, 0
    for cell in args.cells:
        if cell not in CELLS:
            print(f"{cell}: no mirror map", file=sys.stderr)
            return 2
        path = os.path.join(args.dir, f"{cell}.spice")
        try:
            with open(path) as handle:
                coupling, nets, floating = parse(handle)
            pairs, shared = CELLS[cell]
            table = rows(coupling, nets, pairs + floating_pairs(floating), shared)
        except (OSError, TableError) as error:
            print(f"{cell}: {error}", file=sys.stderr)
            return 2
        lines, misses = format_table(cell, table)
        shown = lines[:2] + [line for line in lines[2:] if args.all or line.endswith("MISS")]
        print("\n".join(shown))
        print()
        total += misses
        compared += len(table)
    print(f"{total} misses in {compared} comparisons")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
