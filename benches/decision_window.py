"""Decision-window run: inputs within 3 mV of either comparator threshold, converted back to back."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv import (code_error, deck, read_outputs, run_deck, schedule, sequence_codes,  # noqa: E402
                          sequence_periods)
from model.ideal import loop_code  # noqa: E402

# x sits 3 mV either side of +-VREF/4 in the first pass
SEQUENCE = [-0.128, -0.122, 0.122, 0.128]


def tag(vin):
    """A figure name for an input in mV: -0.128 gives m128."""
    return f"{'p' if vin >= 0 else 'm'}{round(abs(vin) * 1000):03d}"


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    text = deck(schedule(SEQUENCE, period), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                period, periods=sequence_periods(len(SEQUENCE))).replace("{dir}", str(work))
    out = run_deck(text, work, "decision_window", ["outputs.txt"])
    for line in out.splitlines():
        if line.startswith("supply_start_ua ="):
            print(line)

    found = sequence_codes(read_outputs(work / "outputs.txt"), vdd, period, len(SEQUENCE))
    worst = 0
    for (rise, code), vin in zip(found, SEQUENCE):
        print(f"code_{tag(vin)} = {code}")
        print(f"ideal_code_{tag(vin)} = {loop_code(vin)}")
        print(f"valid_us_{tag(vin)} = {rise * 1e6:.4f}")
        worst = max(worst, code_error(code, vin))
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    main()
