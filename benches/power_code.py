"""First code of the power run, after the supply ramp, against the ideal loop at the run's input."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv_offset import printed  # noqa: E402
from model.ideal import loop_code  # noqa: E402


def code_error(text):
    """The deck's input, first code and ideal code, and the error between the codes."""
    vin = printed(text, "vin_v")
    code = printed(text, "first_code")
    if code != int(code) or not 0 <= code <= 1023:
        raise ValueError(f"first_code {code} is not a code")
    ideal = loop_code(vin)
    return vin, int(code), ideal, abs(int(code) - ideal)


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    try:
        _, _, ideal, error = code_error(text)
    except ValueError as problem:
        print(f"power_code: {problem}", file=sys.stderr)
        return 1
    print(f"ideal_first_code = {ideal}")
    print(f"first_code_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
