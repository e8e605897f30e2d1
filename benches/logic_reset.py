"""Reset test of badc_logic in Icarus: outputs left unknown after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/badc_seq.sv", "rtl/badc_correct.sv", "rtl/badc_logic.sv", "tb/logic_reset_tb.sv"]
OUTPUT_BITS = 12
SAMPLE = re.compile(r"^sample (\S+) ([01xzXZ]+)$")


class TraceError(Exception):
    pass


def count_unknown(text):
    """Samples read and output bits found x or z over all of them."""
    samples, unknown, ended = 0, 0, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("end "):
            ended = True
            continue
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line)
        if match is None or len(match.group(2)) != OUTPUT_BITS:
            raise TraceError(f"unreadable sample {line!r}")
        samples += 1
        unknown += sum(bit in "xzXZ" for bit in match.group(2))
    if samples == 0:
        raise TraceError("no samples")
    if not ended:
        raise TraceError("trace stops before its end line")
    return samples, unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_reset: {tool} is not on PATH", file=sys.stderr)
            return 1

    binary = work / "logic_reset.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in SOURCES]],
                          capture_output=True, text=True)
    if done.returncode != 0:
        print(f"logic_reset: iverilog failed\n{done.stderr}", file=sys.stderr)
        return 1

    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "trace.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"logic_reset: vvp exited with {done.returncode}", file=sys.stderr)
        return 1

    try:
        samples, unknown = count_unknown(done.stdout)
    except TraceError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"samples = {samples}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
