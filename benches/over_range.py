"""Over-range run: conversions beyond the input range back to back with in-range ones."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv import (CONVERSION, deck, read_outputs, read_table, run_deck, schedule, sequence_codes,  # noqa: E402
                          sequence_periods)
from benches.conv_offset import value_at  # noqa: E402
from model.ideal import BITS, LSB, loop_code  # noqa: E402

# The first conversion after reset is flagged, so the sequence starts at time 0.
SEQUENCE = [0.6, 0.8, -0.45, -0.6, -0.8, 0.45]
RANGE = 0.5
HOLD_PERIODS = CONVERSION
PROBES = ("v(xadc.resp)", "v(xadc.resn)")
# read the held residue where the amplifying phase reads it, 400 ns after p1 starts
HOLD_READ = 400e-9


def clock_stop(sequence):
    """Period whose p1 is held: one period after the last code has been read."""
    return sequence_periods(len(sequence))


def tag(vin):
    """A figure name for an input: 0.6 gives p060, -0.45 gives m045."""
    return f"{'p' if vin >= 0 else 'm'}{round(abs(vin) * 100):03d}"


def target(vin):
    """The code an input should give: the ideal loop's inside the range, a clipped end outside."""
    if vin > RANGE:
        return 2**BITS - 1
    if vin < -RANGE:
        return 0
    return loop_code(vin)


def judge(sequence, codes):
    """Worst error of the over-range codes, of the in-range codes that follow one, and the
    over-range codes found on the wrong half of the range."""
    if len(codes) < len(sequence):
        raise ValueError(f"{len(codes)} flagged codes for {len(sequence)} conversions")
    clip, recovery, wrapped = 0, 0, 0
    for k, (vin, code) in enumerate(zip(sequence, codes)):
        error = abs(code - target(vin))
        if abs(vin) > RANGE:
            clip = max(clip, error)
            wrapped += (code < 2 ** (BITS - 1)) if vin > 0 else (code >= 2 ** (BITS - 1))
        elif k > 0 and abs(sequence[k - 1]) > RANGE:
            recovery = max(recovery, error)
    return clip, recovery, wrapped


def droop(rows, start, span):
    """Change of the differential residue (rows: time, resp, resn) from start to start + span."""
    def value(time):
        return value_at(rows, 1, time) - value_at(rows, 2, time)
    return value(start + span) - value(start)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    stop = clock_stop(SEQUENCE)
    periods = stop + 1 + HOLD_PERIODS
    text = deck(schedule(SEQUENCE, period), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                period, PROBES, periods=periods, clock_stop=stop).replace("{dir}", str(work))
    out = run_deck(text, work, "over_range", ["outputs.txt", "probes.txt"])
    for line in out.splitlines():
        if line.startswith("supply_start_ua ="):
            print(line)

    found = sequence_codes(read_outputs(work / "outputs.txt"), vdd, period, len(SEQUENCE))
    codes = [code for _, code in found]
    for (rise, code), vin in zip(found, SEQUENCE):
        print(f"code_{tag(vin)} = {code}")
        print(f"valid_us_{tag(vin)} = {rise * 1e6:.4f}")
    clip, recovery, wrapped = judge(SEQUENCE, codes)
    print(f"clip_error_lsb = {clip}")
    print(f"recovery_error_lsb = {recovery}")
    print(f"wrapped_codes = {wrapped}")

    held = (stop + 0.5) * period + HOLD_READ
    change = droop(read_table(work / "probes.txt", 2), held, HOLD_PERIODS * period)
    print(f"held_droop_lsb = {abs(change) / LSB:.6g}")
    print(f"held_droop_signed_uv = {change * 1e6:.6g}")


if __name__ == "__main__":
    main()
