"""Converter offset run: the stage's offset bench and the converter at Vin = 0 on one seed, compared.

The offset bench prints vos_mv, the one-pass residue at Vin = 0 with D = 0 from the SHA and MDAC
alone. Here the same seed runs that deck and the whole converter at Vin = 0. Both instantiate the
reset inverter, clock generator, bias, SHA and MDAC first and in the same order, so the seed gives
those blocks the same mismatch draws in both. The converter's own first residue, read as the offset
bench reads it (5 ns before the amplifying p1 ends), then differs from vos_mv only by what the
converter adds to the stage (the comparators' kick and the estimated routes). The code must be the
ideal loop's code for an input of vos_mv, give or take the last decision, which sees about
1024 x vos_mv against a 125 mV threshold: last_sample_mv is the converter's own eleventh sample.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv import RELEASE_PERIODS, deck, read_outputs, read_table, run_deck, sequence_codes  # noqa: E402
from model.ideal import DECISIONS, loop_code  # noqa: E402

READ_BEFORE_P1_FALLS = 5e-9
PROBES = ("v(xadc.resp)", "v(xadc.resn)", "v(xadc.p1)", "v(xadc.xsha.xnet.held)")


def offset_deck(header, netlist, root):
    """benches/offset.sp under this run's header and cells, its includes made absolute."""
    lines = (root / "benches" / "offset.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include cells/", f".include {root}/cells/")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def printed(text, name):
    """The number that a deck printed as 'name = number'; a missing or garbled line fails."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = number', found {len(found)}")
    return float(found[0])


def read_probes(path):
    """Rows of (time, resp, resn, p1, held)."""
    return read_table(path, len(PROBES))


def falls(rows, column, threshold, after):
    """Times at which a column falls through threshold after a given time, interpolated."""
    found = []
    for previous, row in zip(rows, rows[1:]):
        if row[0] > after and previous[column] >= threshold > row[column]:
            share = (previous[column] - threshold) / (previous[column] - row[column])
            found.append(previous[0] + share * (row[0] - previous[0]))
    return found


def value_at(rows, column, time):
    """A column at a time, interpolated linearly between the simulator's points."""
    for previous, row in zip(rows, rows[1:]):
        if previous[0] <= time <= row[0]:
            if row[0] == previous[0]:
                return row[column]
            share = (time - previous[0]) / (row[0] - previous[0])
            return previous[column] + share * (row[column] - previous[column])
    raise ValueError(f"time {time:.4e} s is outside the run")


def pass_residues(rows, vdd, released, passes):
    """The differential residues of the first passes after reset, in volts, with their read times.

    The SHA's held select is high through the p1 that samples the input and falls in the next p2;
    the MDAC amplifies that sample in the p1 after, and each pass is read 5 ns before its p1 falls.
    """
    held_falls = falls(rows, 4, vdd / 2, released)
    if not held_falls:
        raise ValueError("the SHA's input select never fell after reset")
    p1_falls = falls(rows, 3, vdd / 2, held_falls[0])
    if len(p1_falls) < passes:
        raise ValueError(f"{len(p1_falls)} p1 phases ended after the input was sampled, not {passes}")
    reads = [fall - READ_BEFORE_P1_FALLS for fall in p1_falls[:passes]]
    return [(value_at(rows, 1, read) - value_at(rows, 2, read), read) for read in reads]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    vos_mv = printed(run_deck(offset_deck(header, netlist, ROOT), work, "offset", []), "vos_mv")

    text = deck(0.0, header, netlist, ROOT, period, PROBES).replace("{dir}", str(work))
    out = run_deck(text, work, "conv", ["outputs.txt", "probes.txt"])
    print(f"supply_start_ua = {printed(out, 'supply_start_ua')}")
    released = RELEASE_PERIODS * period
    residues = pass_residues(read_probes(work / "probes.txt"), vdd, released, DECISIONS - 1)
    residue, read = residues[0]
    residue_mv = residue * 1000
    [(_, code)] = sequence_codes(read_outputs(work / "outputs.txt"), vdd, period, 1)
    expected = loop_code(vos_mv / 1000)
    print(f"vos_mv = {vos_mv:.6g}")
    print(f"residue_read_us = {read * 1e6:.4f}")
    print(f"residue_mv = {residue_mv:.6g}")
    print(f"offset_gap_mv = {abs(residue_mv - vos_mv):.6g}")
    print(f"last_sample_mv = {residues[-1][0] * 1000:.6g}")
    print(f"code = {code}")
    print(f"code_at_vos = {expected}")
    print(f"offset_code_error_lsb = {abs(code - expected)}")


if __name__ == "__main__":
    main()
