"""Converter run: the transistor converter with its logic at one DC input, against the ideal loop."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_params as decks  # noqa: E402
from model.ideal import VREF, loop_code  # noqa: E402
from model.loop import convert  # noqa: E402
from model.parameters import Parameters  # noqa: E402

# RST_N rises half a period in. The synchronizer passes it at the p2 edges at T and 2T, the
# first sample ends at 4T and its VALID rises 13 periods later, so the run ends at 18T, just
# after DOUT has been read.
RELEASE_PERIODS = 0.5
FIRST_SAMPLE = 4
VALID_AFTER_SAMPLE = 13
CONVERSION = 11
PERIODS = FIRST_SAMPLE + VALID_AFTER_SAMPLE + 1
# The step may grow to 10 ns between clock edges, where the circuit is quiet. Accuracy stays
# with reltol = 1e-4, since the default lets a node near VCM converge within about 0.9 mV.
MAX_STEP = 10e-9
BITS = [f"dout{k}" for k in range(10)]
# a first residue under this has no settling tail to fit
NO_STEP = 1e-3
CLOCK_PROBES = ("v(xadc.p2e)", "v(xadc.pc)")


def input_sources(vin):
    """VINP and VINN about vcm: a DC input, or a list of (time, vin) steps with tedge edges."""
    if isinstance(vin, (int, float)):
        return f"VINP inp 0 {{vcm + {vin}/2}}\nVINN inn 0 {{vcm - {vin}/2}}"
    if not vin or vin[0][0] != 0:
        raise ValueError("an input schedule starts at time 0")
    points = {"p": [], "n": []}
    level = None
    for time, value in vin:
        for side, sign in (("p", "+"), ("n", "-")):
            if level is not None:
                points[side].append(f"{{{time:.6e}}} {{vcm {sign} ({level})/2}}")
            start = f"{{{time:.6e} + tedge}}" if level is not None else "0"
            points[side].append(f"{start} {{vcm {sign} ({value})/2}}")
        level = value
    return (f"VINP inp 0 pwl({' '.join(points['p'])})\n"
            f"VINN inn 0 pwl({' '.join(points['n'])})")


def schedule(sequence, period):
    """Input steps for conversions back to back: the first input from time 0, each later one
    half a conversion after the sample before its own, so that no step lands near a sample."""
    steps = [(0.0, sequence[0])]
    for k, vin in enumerate(sequence[1:]):
        steps.append(((FIRST_SAMPLE + k * CONVERSION + CONVERSION / 2) * period, vin))
    return steps


def sequence_periods(count):
    """Periods that a run needs to read the codes of `count` conversions back to back."""
    return FIRST_SAMPLE + (count - 1) * CONVERSION + VALID_AFTER_SAMPLE + 1


def clock_source(periods, stop=None):
    """CLK through rs_clk: free-running, or held high (p1) from the rising edge of period `stop`."""
    if stop is None:
        return "VCLK clk_src 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2 - tedge} {period})"
    points = ["0 0"]
    for k in range(stop):
        points += [f"{{{k}*period + period/2}} 0", f"{{{k}*period + period/2 + tedge}} {{vdd}}",
                   f"{{{k + 1}*period}} {{vdd}}", f"{{{k + 1}*period + tedge}} 0"]
    points += [f"{{{stop}*period + period/2}} 0", f"{{{stop}*period + period/2 + tedge}} {{vdd}}"]
    return f"VCLK clk_src 0 pwl({' '.join(points)})"


def deck(vin, header, netlist, root, period, probes=(), periods=PERIODS, clock_stop=None):
    """The run's deck: the top level between real sources, reset released half a period in.

    vin: a DC input or an input schedule (input_sources). probes: inner vectors written
    unresampled to {dir}/probes.txt, for benches that read the stage.
    """
    saved = "".join(f"{probe} " for probe in probes)
    written = f"wrdata {{dir}}/probes.txt {saved.strip()}\n" if probes else ""
    title = vin if isinstance(vin, (int, float)) else "a schedule"
    return f"""badc_cyclic10 converter run at vin = {title}
.include {header}
.include {netlist}
.include {root}/cells/sha.sp
.include {root}/cells/badc_cyclic10.sp
.model badc_logic_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/badc_logic.vvp"]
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
{input_sources(vin)}
RINP inp vinp {{rs_in}}
RINN inn vinn {{rs_in}}

* clock and reset
{clock_source(periods, clock_stop)}
RCLK clk_src clk {{rs_clk}}
VRST rst_src 0 pwl(0 0 {{{RELEASE_PERIODS}*period}} 0 {{{RELEASE_PERIODS}*period + tedge}} {{vdd}})
RRST rst_src rst_n {{rs_clk}}

XADC vdd 0 vinp vinn vrefp vrefn vcm clk rst_n {" ".join(BITS)} valid badc_cyclic10
CVALID valid 0 20f
{chr(10).join(f"C{bit} {bit} 0 20f" for bit in BITS)}

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances. bypass
* reuses a device's last evaluation while its terminals move less than the Newton tolerance,
* which took 18% off a converter run and moved its first residue by up to 9 uV.
.option klu bypass=1

.control
save {saved}valid {" ".join(BITS)} i(VDD) vrefp vrefn
tran 2n {periods * period:.6e} 0 {MAX_STEP:.0e}
rusage all
meas tran supply_start_ua find i(VDD) at=20n
let supply_start_ua = -supply_start_ua * 1e6
echo "supply_start_ua = $&supply_start_ua"
let vref_diff = v(vrefp) - v(vrefn)
meas tran vref_at_mdac avg vref_diff from={(periods - 11) * period:.6e} to={periods * period:.6e}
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


def valid_codes(rows, vdd, period):
    """(time, code) for every VALID rising edge, DOUT read half a period after each."""
    threshold = vdd / 2
    rises = [row[0] for previous, row in zip(rows, rows[1:]) if previous[1] < threshold <= row[1]]
    if not rises:
        raise ValueError("VALID never rose")
    found = []
    for rise in rises:
        row = next((row for row in rows if row[0] >= rise + period / 2), None)
        if row is None:
            raise ValueError("the run ended before DOUT could be read after VALID rose")
        bits = [1 if value > threshold else 0 for value in row[2:]]
        found.append((rise, sum(bit << k for k, bit in enumerate(bits))))
    return found


def sequence_codes(rows, vdd, period, count):
    """(time, code) of each of `count` conversions back to back, each VALID rising edge checked
    against its conversion's own time so that a missing or extra pulse cannot shift the pairing."""
    found = valid_codes(rows, vdd, period)
    if len(found) < count:
        raise ValueError(f"{len(found)} flagged codes for {count} conversions")
    for k, (rise, _) in enumerate(found[:count]):
        expected = (FIRST_SAMPLE + k * CONVERSION + VALID_AFTER_SAMPLE) * period
        if abs(rise - expected) > period / 2:
            raise ValueError(f"VALID of conversion {k} rose at {rise * 1e6:.4f} us, "
                             f"expected {expected * 1e6:.4f} us")
    return found[:count]


def crossings(rows, column, level, rising):
    """Times at which a column of rows crosses level, interpolated between samples."""
    found = []
    for previous, row in zip(rows, rows[1:]):
        before, after = previous[column] - level, row[column] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(previous[0] + (row[0] - previous[0]) * before / (before - after))
    return found


def pc_after_p2e(rows, vdd):
    """Least time from p2e falling to the nearest pc rising, over the run (rows: time, p2e, pc).
    Negative when pc rises first."""
    falls = crossings(rows, 1, vdd / 2, rising=False)
    rises = crossings(rows, 2, vdd / 2, rising=True)
    if not falls or not rises:
        raise ValueError("p2e never fell or pc never rose")
    return min(min(rises, key=lambda rise: abs(rise - fall)) - fall for fall in falls)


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


def model_parameters(vin, corner):
    """The model's parameters from the short decks at this corner: the ratio and gain .ac decks,
    the ladder's operating point and one settling case at the input's own step. The SHA's hold
    gain, the comparators' offsets and the stage offset come only from the model bench, whose
    decks take 10 to 40 s each, so here they are ideal."""
    ratio, _ = decks.ratio(corner)
    ota, _ = decks.ota_gain(corner)
    ladder, _ = decks.ladder(corner)

    # At +-VREF/2 the first residue is zero, so there is no step to fit and no settling error
    high, low = decks.decision(vin)
    step = 2 * vin - (high + low - 1) * VREF
    if abs(step) < NO_STEP:
        print(f"model settling: none, the input's own step is {step * 1000:.3g} mV")
        case = {"slew_rate": math.inf, "tau": 0.0, "amplify_time": Parameters.amplify_time}
    else:
        settling, _ = decks.settle(corner, levels=(vin,), reset_periods=1)
        [case] = settling["cases"]
    return decks.stage_parameters(ladder, ratio, ota, case, threshold_high=ladder["tap_mv"] / 1000,
                                  threshold_low=-ladder["tap_mv"] / 1000)


def main():
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    text = deck(vin, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, period,
                CLOCK_PROBES).replace("{dir}", str(work))
    out = run_deck(text, work, "conv", ["outputs.txt", "probes.txt"])
    for line in out.splitlines():
        if line.startswith(("supply_start_ua =", "vref_mv =")):
            print(line)
    [(rise, code)] = sequence_codes(read_outputs(work / "outputs.txt"), vdd, period, 1)
    print(f"pc_after_p2e_ns = {pc_after_p2e(read_table(work / 'probes.txt', 2), vdd) * 1e9:.4f}")
    print(f"valid_us = {rise * 1e6:.4f}")
    print(f"code = {code}")
    print(f"ideal_code = {loop_code(vin)}")
    print(f"code_error_lsb = {code_error(code, vin)}")

    # the model at the same input with this corner's parameters
    start = time.monotonic()
    try:
        parameters = model_parameters(vin, decks.Corner.from_environment())
    except decks.DeckError as error:
        sys.exit(f"conv: model half: {error}")
    model_code = int(convert(vin, parameters))
    print(f"model_seconds = {time.monotonic() - start:.2f}")
    for name in ("vref", "charge_gain", "reference_gain", "feedback_factor", "tau", "amplify_time", "threshold_high"):
        print(f"model_{name} = {getattr(parameters, name):.6g}")
    print(f"model_code = {model_code}")
    print(f"model_error_lsb = {abs(model_code - code)}")


if __name__ == "__main__":
    main()
