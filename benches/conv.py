"""Converter run: the transistor converter with its logic at one DC input, against the ideal loop."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ideal import loop_code  # noqa: E402

PERIODS = 30
RESET_PERIODS = 2
BITS = [f"dout{k}" for k in range(10)]


def deck(vin, header, netlist, root, period, probes=()):
    """The run's deck: the top level between real sources, reset released after two periods.

    probes: inner vectors written unresampled to {dir}/probes.txt, for benches that read the stage.
    """
    saved = "".join(f"{probe} " for probe in probes)
    written = f"wrdata {{dir}}/probes.txt {saved.strip()}\n" if probes else ""
    return f"""badc_cyclic10 converter run at vin = {vin}
.include {header}
.include {netlist}
.include {root}/cells/sha.sp
.include {root}/cells/badc_cyclic10.sp
.model badc_logic_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/badc_logic.vvp"]
.param vin={vin}
.param period={{1/fclk}}

* supply and references through their source impedance
VDD vdd 0 {{vdd}}
VREFP refp 0 {{vrefp}}
RREFP refp vrefp {{rs_ref}}
VREFN refn 0 {{vrefn}}
RREFN refn vrefn {{rs_ref}}
VCM cm 0 {{vcm}}
RCM cm vcm {{rs_ref}}

* differential input about vcm
VINP inp 0 {{vcm + vin/2}}
RINP inp vinp {{rs_in}}
VINN inn 0 {{vcm - vin/2}}
RINN inn vinn {{rs_in}}

* clock and reset
VCLK clk_src 0 pulse(0 {{vdd}} {{period/2}} {{tedge}} {{tedge}} {{period/2 - tedge}} {{period}})
RCLK clk_src clk {{rs_clk}}
VRST rst_src 0 pwl(0 0 {{{RESET_PERIODS}*period + period/4}} 0 {{{RESET_PERIODS}*period + period/4 + tedge}} {{vdd}})
RRST rst_src rst_n {{rs_clk}}

XADC vdd 0 vinp vinn vrefp vrefn vcm clk rst_n {" ".join(BITS)} valid badc_cyclic10
CVALID valid 0 20f
{chr(10).join(f"C{bit} {bit} 0 20f" for bit in BITS)}

.control
save {saved}valid {" ".join(BITS)} i(VDD) vrefp vrefn
tran 2n {PERIODS * period:.6e}
meas tran supply_start_ua find i(VDD) at=20n
let supply_start_ua = -supply_start_ua * 1e6
echo "supply_start_ua = $&supply_start_ua"
let vref_diff = v(vrefp) - v(vrefn)
meas tran vref_at_mdac avg vref_diff from={(PERIODS - 11) * period:.6e} to={PERIODS * period:.6e}
let vref_mv = vref_at_mdac * 1000
echo "vref_mv = $&vref_mv"
{written}linearize valid {" ".join(BITS)}
wrdata {{dir}}/outputs.txt valid {" ".join(BITS)}
.endc
.end
"""


def read_table(path, columns):
    """Rows of (time, column 1 .. columns) from ngspice's wrdata, which repeats time before each column."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ValueError(f"expected {2 * columns} columns in {path}, got {len(fields)}: {line!r}")
        values = [float(field) for field in fields]
        rows.append((values[0], *values[1::2]))
    if not rows:
        raise ValueError(f"no samples in {path}")
    return rows


def read_outputs(path):
    """Rows of (time, valid, dout0 .. dout9)."""
    return read_table(path, 1 + len(BITS))


def first_code(rows, vdd, period):
    """Time of the first VALID rising edge and DOUT read half a period after it."""
    threshold = vdd / 2
    rise = None
    for previous, row in zip(rows, rows[1:]):
        if previous[1] < threshold <= row[1]:
            rise = row[0]
            break
    if rise is None:
        raise ValueError("VALID never rose")
    for row in rows:
        if row[0] >= rise + period / 2:
            bits = [1 if value > threshold else 0 for value in row[2:]]
            return rise, sum(bit << k for k, bit in enumerate(bits))
    raise ValueError("the run ended before DOUT could be read after VALID rose")


def code_error(code, vin):
    """Code error in LSB against the ideal loop through the logic's own formula."""
    return abs(code - loop_code(vin))


def run_deck(text, work, name, written):
    """Runs one deck in the work folder and returns what it printed; a failed run, or one that
    wrote none of its files, exits non-zero with the tail of its log."""
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not all((work / file).exists() for file in written):
        print(done.stdout[-3000:] + done.stderr[-3000:])
        sys.exit(f"the {name} run failed")
    return done.stdout


def main():
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    text = deck(vin, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, period).replace("{dir}", str(work))
    out = run_deck(text, work, "conv", ["outputs.txt"])
    for line in out.splitlines():
        if line.startswith(("supply_start_ua =", "vref_mv =")):
            print(line)
    rise, code = first_code(read_outputs(work / "outputs.txt"), vdd, period)
    print(f"valid_us = {rise * 1e6:.4f}")
    print(f"code = {code}")
    print(f"ideal_code = {loop_code(vin)}")
    print(f"code_error_lsb = {code_error(code, vin)}")


if __name__ == "__main__":
    main()
