"""Self-checking logic bench: model decision streams through badc_logic in Verilator."""

import os
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ideal import BITS, DECISIONS, VREF, correct, decisions  # noqa: E402

SOURCES = ["rtl/badc_seq.sv", "rtl/badc_correct.sv", "rtl/badc_logic.sv", "tb/logic_tb.sv"]
SEED = 20251
LSB = 2 * VREF / 2**BITS

# Latency in periods from the edge that takes D1
DOUT_UPDATE = 11
VALID_RISE = 12
VALID_FALL = 17
SAMP_RISE = 9
TOLERANCE_NS = 0.01


class TraceError(Exception):
    pass


@dataclass
class Trace:
    period: float
    starts: list
    changes: list = field(default_factory=list)
    end: float = 0.0


def stimulus(seed=SEED):
    """Decision streams: ideal loop over the range, code and threshold edges, and free streams."""
    rng = random.Random(seed)
    inputs = [0.0, -0.0, VREF, -VREF, 0.6, -0.6, 0.999 * VREF, -0.999 * VREF, VREF / 4, -VREF / 4]
    inputs += [rng.uniform(-1.1 * VREF, 1.1 * VREF) for _ in range(360)]

    # code edges, a hair either side
    for code in list(range(0, 8)) + list(range(508, 517)) + list(range(1016, 1024)) + rng.sample(range(1024), 20):
        edge = (code - 2 ** (BITS - 1)) * LSB
        inputs += [edge - 1e-7, edge + 1e-7]

    streams = [decisions(vin) for vin in inputs]

    # carries, clipping and redundant streams that the ideal loop never gives
    streams += [[1] * DECISIONS, [-1] * DECISIONS, [0] * DECISIONS,
                [1] + [-1] * (DECISIONS - 1), [-1] + [1] * (DECISIONS - 1),
                [0] * (DECISIONS - 1) + [1], [0] * (DECISIONS - 1) + [-1]]
    streams += [[rng.choice((-1, 0, 1)) for _ in range(DECISIONS)] for _ in range(100)]
    return streams


def parse_trace(text):
    """Reads the testbench's period, start, change and end lines."""
    period, starts, changes, end = None, [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "period" and len(words) == 2:
                period = float(words[1])
            elif words[0] == "start" and len(words) == 3:
                if int(words[1]) != len(starts):
                    raise TraceError(f"conversion {words[1]} started out of order")
                starts.append(float(words[2]))
            elif words[0] == "change" and len(words) == 5:
                changes.append((float(words[1]), int(words[2]), int(words[3]), int(words[4])))
            elif words[0] == "end" and len(words) == 3:
                end = float(words[2])
        except ValueError as error:
            raise TraceError(f"unreadable trace line {line!r}") from error
    if period is None or period <= 0:
        raise TraceError("trace has no period")
    if not starts:
        raise TraceError("trace has no conversion")
    if end is None:
        raise TraceError("trace stops before its end line")
    if not changes:
        raise TraceError("trace has no output change")
    return Trace(period, starts, changes, end)


def edges(changes, index):
    """Rising and falling edges of one output column (1 valid, 2 samp) as (time, code) lists."""
    rising, falling, level = [], [], 0
    for time, valid, samp, code in changes:
        value = (valid, samp)[index - 1]
        if value and not level:
            rising.append((time, code))
        elif level and not value:
            falling.append((time, code))
        level = value
    return rising, falling


def near(time, target):
    return abs(time - target) <= TOLERANCE_NS


def check(trace, streams):
    """Failed checks as messages, one for each."""
    failures = []
    if len(trace.starts) != len(streams):
        failures.append(f"{len(trace.starts)} conversions played, {len(streams)} streams given")
    period = trace.period
    valid_rising, valid_falling = edges(trace.changes, 1)
    samp_rising, _ = edges(trace.changes, 2)
    previous_code = None
    code_change_times = []
    for time, _, _, code in trace.changes:
        if code != previous_code:
            code_change_times.append(time)
        previous_code = code
    claimed = set()

    for n, (start, stream) in enumerate(zip(trace.starts, streams)):
        low, high = start + (DOUT_UPDATE - 0.5) * period, start + (2 * DOUT_UPDATE - 0.5) * period
        mine = [(time, code) for time, code in valid_rising if low <= time < high]
        claimed.update(time for time, _ in mine)

        # samp for the next conversion's sample
        samp = [time for time, _ in samp_rising if start - 0.5 * period <= time < start + 10.5 * period]
        if len(samp) != 1 or not near(samp[0], start + SAMP_RISE * period):
            failures.append(f"conversion {n}: samp rose at {samp}, expected {start + SAMP_RISE * period} ns")

        if len(mine) != 1:
            failures.append(f"conversion {n}: {len(mine)} VALID rising edges, expected one")
            continue

        rise, code = mine[0]
        expected = correct(stream)
        if code != expected:
            failures.append(f"conversion {n}: code {code}, expected {expected} from {stream}")
        if not near(rise, start + VALID_RISE * period):
            failures.append(f"conversion {n}: VALID rose at {rise} ns, expected {start + VALID_RISE * period} ns")

        fall = next((time for time, _ in valid_falling if time > rise), None)
        if fall is None:
            failures.append(f"conversion {n}: VALID never fell")
            continue
        if not near(fall - rise, (VALID_FALL - VALID_RISE) * period):
            failures.append(f"conversion {n}: VALID high for {fall - rise} ns")

        # DOUT held from one period before VALID rises until it falls
        moved = [time for time in code_change_times if rise - period + TOLERANCE_NS < time <= fall]
        if moved:
            failures.append(f"conversion {n}: DOUT changed at {moved[0]} ns while held")


    stray = [time for time, _ in valid_rising if time not in claimed]
    failures += [f"VALID rose at {time} ns outside every conversion" for time in stray]
    return failures


def build(work):
    """Verilator build of the testbench, or None with the log when it fails."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise RuntimeError("verilator is not on PATH")
    command = [verilator, "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "-Mdir", str(work / "obj"), "-j", "2", f"-I{ROOT}",
               *[str(ROOT / source) for source in SOURCES]]
    done = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"verilator build failed, see {work / 'build.log'}")
    return work / "obj" / "Vlogic_tb"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    streams = stimulus()
    vectors = work / "vectors.txt"
    vectors.write_text("".join(" ".join(map(str, stream)) + "\n" for stream in streams))

    try:
        binary = build(work)
    except RuntimeError as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([str(binary), f"+vectors={vectors}"], capture_output=True, text=True, cwd=work)
    (work / "trace.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"logic_tb: simulation exited with {done.returncode}, see {work / 'trace.log'}", file=sys.stderr)
        return 1

    try:
        trace = parse_trace(done.stdout)
    except TraceError as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        return 1

    failures = check(trace, streams)
    for message in failures[:20]:
        print(f"fail: {message}")
    print(f"conversions = {len(trace.starts)}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
