"""Run time of every simulation in a signoff run folder, per bench and corner, and their sum.

A run's time is taken from its folder: the command file (run.log.cmd for a deck, command.log.cmd
for a command bench) is written as the run starts and its log is last written as it ends. That
start can come before the simulation's: in a fault run of the model bench, four corners wrote
their first deck 77 to 123 s after their command file, as another corner's run ended, and that
wait is counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(group, bench, case, seconds) for every run below a signoff run folder."""
    found = []
    commands = [*Path(folder).rglob("run.log.cmd"), *Path(folder).rglob("command.log.cmd")]

    # a fault's own log spans the runs below it, which are counted one by one
    wrappers = {parent for command in commands for parent in command.parent.parents}
    for command in sorted(commands):
        if command.parent in wrappers:
            continue
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.exists():
            raise ValueError(f"{command.parent} has no {log.name}: the run did not end")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        case = command.parent
        bench = case.parent
        group = bench.parent.relative_to(folder)
        found.append((str(group), bench.name, case.name, seconds))
    if not found:
        raise ValueError(f"no runs found below {folder}")
    return found


# what a swept case adds to its corner's name: one parameter and its value, such as _vin_-0.45
SWEPT = re.compile(r"_[a-z]+_-?[0-9.]+$")


def corner_of(case):
    """The corner a case folder names: ss_cold for ss_cold_vin_0.15, and the whole name where
    nothing swept follows it (tt, ss_cold_1v7_low)."""
    return SWEPT.sub("", case, count=1)


def table(found):
    """Rows of (group, bench, {corner: (count, least, greatest)}), and the sum of every run."""
    spread = defaultdict(lambda: defaultdict(list))
    for group, bench, case, seconds in found:
        spread[(group, bench)][corner_of(case)].append(seconds)
    rows = []
    for (group, bench), corners in sorted(spread.items()):
        rows.append((group, bench, {corner: (len(times), min(times), max(times))
                                    for corner, times in corners.items()}))
    return rows, sum(seconds for *_, seconds in found)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_times.py build/signoff/CONFIG")
    rows, total = table(runs(sys.argv[1]))
    for group, bench, corners in rows:
        cells = []
        for corner, (count, least, greatest) in sorted(corners.items()):
            spread = f"{least:.0f} s" if count == 1 else f"{count} x {least:.0f} to {greatest:.0f} s"
            cells.append(f"{corner} {spread}")
        print(f"{group}/{bench}: " + ", ".join(cells))
    print(f"sum = {total:.0f} s")


if __name__ == "__main__":
    main()
