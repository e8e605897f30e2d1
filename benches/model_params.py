"""Parameter decks of the behavioural model, each simulated at the corner that signoff sets."""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    """A parameter deck that failed, or printed less than was asked of it."""


@dataclass(frozen=True)
class Corner:
    header: str
    netlist: str
    work: Path
    period: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FCLK")
                   if name not in os.environ]
        if missing:
            raise DeckError(f"not set: {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   Path(os.environ["SIGNOFF_DIR"]), 1 / float(os.environ["SIGNOFF_FCLK"]))


# reading what a deck printed

def read_figures(text, names):
    """Values of `names` from ngspice's "name = value" lines; each must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        printed = found.get(name.lower())
        if not printed:
            raise DeckError(f"no line {name} = ... in the deck's output")
        if len(set(printed)) > 1:
            raise DeckError(f"{name} printed with different values: {printed}")
        try:
            value = float(printed[0])
        except ValueError:
            raise DeckError(f"{name} = {printed[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} = {printed[0]} is not finite")
        values[name] = value
    return values


def read_raw(path, plot="Integrated Noise"):
    """Variables of the one-point ASCII raw file that ngspice's write leaves of `plot`."""
    lines = Path(path).read_text().splitlines()
    if f"Plotname: {plot}" not in lines:
        raise DeckError(f"{path} does not hold the plot {plot}")
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise DeckError(f"{path} is not an ASCII raw file") from None
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start + 1:end]]
    fields = " ".join(lines[end + 1:]).split()
    if len(fields) != len(names) + 1:
        raise DeckError(f"{path}: {len(names)} variables and {len(fields) - 1} values, one point expected")
    values = {}
    for name, field in zip(names, fields[1:]):
        value = float(field.split(",")[0])
        if not math.isfinite(value):
            raise DeckError(f"{path}: {name} = {field}")
        values[name] = value
    return values


# running a deck

def deck_text(title, corner, body, cells=()):
    includes = [corner.header, corner.netlist] + [str(ROOT / cell) for cell in cells]
    return "\n".join([title] + [f".include {path}" for path in includes] + [body, ".end", ""])


def run(name, text, corner):
    """Runs one deck in the run's folder and returns its output and its time in seconds."""
    (corner.work / f"{name}.sp").write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.work, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    (corner.work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise DeckError(f"the {name} deck failed (exit {done.returncode}):\n{output[-3000:]}")
    for line in output.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise DeckError(f"the {name} deck printed an error: {line.strip()}")
    return output, seconds


# MDAC ratio and feedback factor (.ac charge, the method of mdac_ratio)

RATIO_BODY = """* three copies frozen by ratio_fixture.inc and a fourth with both summing nodes driven
VDD vdd 0 {{vdd}}
XBIAS1 vdd 0 ibs ibf bias_beta
XBIAS2 vdd 0 ibd ibt bias_beta

* total summing-node capacitance in p1, output and references held
VTREFP trefp 0 {{vrefp}}
VTREFN trefn 0 {{vrefn}}
VTCM tcm 0 {{vcm}}
VXTP xtp 0 {{vcm}}
VXTN xtn 0 {{vcm}}
VOTP otp 0 {{vcm}}
VOTN otn 0 {{vcm}}
VSTP xt.smp 0 dc {{vcm}} ac 0.5
VSTN xt.smn 0 dc {{vcm}} ac -0.5
XT xtp xtn otp otn otp otn cmt cmt trefp trefn tcm hi lo lo hi lo hi
+ hi lo lo hi lo hi hi ibt lo vdd 0 mdac_core

.include {root}/benches/ratio_fixture.inc

.control
set numdgt=10
let csum_p = abs(imag(i(vstp))) / (0.5 * w)
let csum_n = abs(imag(i(vstn))) / (0.5 * w)
{prints}
.endc
"""


CAPACITANCES = ["csamp_p", "csamp_n", "cfb_p", "cfb_n", "cdac_p", "cdac_n", "csum_p", "csum_n"]


def ratio_parameters(c):
    """Signed gains and feedback factor from the capacitances of each half, as the mean of the two."""
    def mean(top, bottom):
        return (c[f"{top}_p"] / c[f"{bottom}_p"] + c[f"{top}_n"] / c[f"{bottom}_n"]) / 2

    return {"charge_gain": mean("csamp", "cfb"), "reference_gain": mean("cdac", "cfb"),
            "feedback_factor": mean("cfb", "csum")}


def ratio(corner):
    prints = "\n".join(f"let {name}_ff = {name} * 1e15\nprint {name}_ff" for name in CAPACITANCES)
    text = deck_text("model: MDAC charge ratios and feedback factor", corner,
                     RATIO_BODY.format(root=ROOT, prints=prints))
    output, seconds = run("model_ratio", text, corner)
    femtofarads = read_figures(output, [f"{name}_ff" for name in CAPACITANCES])
    capacitances = {name: femtofarads[f"{name}_ff"] for name in CAPACITANCES}
    printed = read_figures(output, ["gain_p", "gain_n"])
    for half in "pn":
        if not math.isclose(capacitances[f"csamp_{half}"] / capacitances[f"cfb_{half}"], printed[f"gain_{half}"],
                            rel_tol=1e-5):
            raise DeckError(f"gain_{half} = {printed[f'gain_{half}']} disagrees with its capacitances")
    return {**capacitances, **ratio_parameters(capacitances)}, seconds


# MDAC amplifier gain (.ac at 1 Hz, the method of mdac_ota)

OTA_BODY = """* open-loop gain of the MDAC's amplifier at five output levels
.param vod=0
.param rshort=1e15
XBIAS vdd vss ib_spare ib_out bias_beta
vbias_sense ib_out ibias 0
XMSPARE ib_spare ib_spare vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.include {root}/benches/ota_fixture.inc
"""

OTA_LEVELS = {"m050": -0.5, "m025": -0.25, "0": 0.0, "p025": 0.25, "p050": 0.5}


def gain_table(figures):
    """((differential output level, gain in V/V), ...) in rising level."""
    return tuple(sorted((level, 10 ** (figures[f"gain_db_{key}"] / 20)) for key, level in OTA_LEVELS.items()))


def half_gain_swing(table):
    """Smallest output magnitude at which the gain falls to half its value at 0 V, from the table
    (interpolated in dB), or None where it stays above half over the whole table."""
    gains = dict(table)
    if 0.0 not in gains:
        raise ValueError("the gain table has no point at 0 V")
    half = gains[0.0] / 2
    found = []
    for side in (-1, 1):
        points = sorted(((abs(level), gain) for level, gain in table if level * side >= 0))
        for (inner, inner_gain), (outer, outer_gain) in zip(points, points[1:]):
            if outer_gain <= half < inner_gain:
                share = math.log(inner_gain / half) / math.log(inner_gain / outer_gain)
                found.append(inner + share * (outer - inner))
                break
    return min(found) if found else None


def ota_gain(corner):
    text = deck_text("model: MDAC amplifier open-loop gain", corner, OTA_BODY.format(root=ROOT))
    output, seconds = run("model_ota", text, corner)
    names = [f"gain_db_{key}" for key in OTA_LEVELS] + ["bias_ua", "gm_us"]
    figures = read_figures(output, names)
    return {**figures, "table": gain_table(figures)}, seconds


# reference and comparator thresholds

LADDER_CONTROL = """
.control
set num_threads=1
set numdgt=10
op
let tap_mv = 1000 * (v(thp) - v(thn))
let vref_mv = 1000 * (v(vrefp) - v(vrefn))
let ladder_ua = -1e6 * i(vrefp_source)
print tap_mv vref_mv ladder_ua
.endc
"""

# Both comparators are bisected together over +-8 mV in nine steps (31 uV), each step one
# decision at 5 ns from rest, as in the comparator bench.
BISECTION_STEPS = 9
BISECTION_SPAN = 8e-3

BISECTION_CONTROL = """
.control
set num_threads=1
op
let tap = v(thp) - v(thn)
set tap_volts = "$&tap"
set high_below = -{span}
set high_above = {span}
set low_below = -{span}
set low_above = {span}
let half = 0.5 * v(vdd)
set half_volts = "$&half"
foreach step {steps}
  let high_middle = ($high_below + $high_above) / 2
  let low_middle = ($low_below + $low_above) / 2
  let high_shift = ($tap_volts + high_middle) / 2
  let high_shift_n = -high_shift
  let low_shift = (-$tap_volts + low_middle) / 2
  let low_shift_n = -low_shift
  alter vshift_hp dc = $&high_shift
  alter vshift_hn dc = $&high_shift_n
  alter vshift_lp dc = $&low_shift
  alter vshift_ln dc = $&low_shift_n
  set high_middle = "$&high_middle"
  set low_middle = "$&low_middle"
  tran 10p 15n 0 10p
  meas tran high_decision find v(hip) at=14n
  meas tran low_decision find v(lop) at=14n
  if high_decision gt $half_volts
    set high_above = $high_middle
  else
    set high_below = $high_middle
  end
  if low_decision gt $half_volts
    set low_above = $low_middle
  else
    set low_below = $low_middle
  end
  destroy all
end
let high_offset_mv = 1000 * ($high_below + $high_above) / 2
let low_offset_mv = 1000 * ($low_below + $low_above) / 2
echo "high_offset_mv = $&high_offset_mv"
echo "low_offset_mv = $&low_offset_mv"
.endc
"""


def ladder(corner):
    text = deck_text("model: ladder taps and reference at the operating point", corner,
                     (ROOT / "benches/model_comparators.inc").read_text() + LADDER_CONTROL)
    output, seconds = run("model_ladder", text, corner)
    return read_figures(output, ["tap_mv", "vref_mv", "ladder_ua"]), seconds


def thresholds_from(tap_mv, high_offset_mv, low_offset_mv, span_mv=BISECTION_SPAN * 1e3):
    """Decision levels on x (V): the upper comparator at +tap, the lower at -tap, each moved by its
    own offset. An offset at the edge of the search means the search did not find it."""
    resolution = 2 * span_mv / 2**BISECTION_STEPS
    for offset in (high_offset_mv, low_offset_mv):
        if abs(offset) > span_mv - resolution:
            raise DeckError(f"comparator offset {offset} mV at the edge of the +-{span_mv} mV search")
    return (tap_mv + high_offset_mv) / 1000, (-tap_mv + low_offset_mv) / 1000


def comparator_offsets(corner):
    control = BISECTION_CONTROL.format(span=BISECTION_SPAN, steps=" ".join(map(str, range(1, BISECTION_STEPS + 1))))
    text = deck_text("model: comparator thresholds by bisection", corner,
                     (ROOT / "benches/model_comparators.inc").read_text() + control)
    output, seconds = run("model_comparators", text, corner)
    return read_figures(output, ["high_offset_mv", "low_offset_mv"]), seconds


def stage_parameters(ladder, ratio, ota, settling, **others):
    """Parameters from the ladder, ratio, gain and settling decks; the other fields as given, or ideal."""
    return Parameters(
        vref=ladder["vref_mv"] / 1000,
        charge_gain=ratio["charge_gain"],
        reference_gain=ratio["reference_gain"],
        ota_gain=ota["table"],
        feedback_factor=ratio["feedback_factor"],
        slew_rate=settling["slew_rate"],
        tau=settling["tau"],
        amplify_time=settling["amplify_time"],
        **others,
    )


# SHA and MDAC through real phases: SHA gain, settling and offset

def decision(x, vref=0.5):
    """(dh, dl): the latch levels of the ideal decision on x."""
    return (1 if x > vref / 4 else 0), (1 if x > -vref / 4 else 0)


STAGE_CASE = """
alterparam xin = {x}
alterparam dh = {dh}
alterparam dl = {dl}
reset
tran 1n {stop:.6e} 0 5n
meas tran supply_start find i(VDD) at=20n
meas tran sample_start when v(p1)=0.9 rise={sample}
meas tran sample_end when v(p1e)=0.9 fall=1 td=$&sample_start
meas tran hold_end when v(p2e)=0.9 fall=1 td=$&sample_end
meas tran xp_held find v(xp) at=$&hold_end
meas tran xn_held find v(xn) at=$&hold_end
let amplify = sample_end - sample_start
let {tag}_supply_start_ua = -1e6 * supply_start
let {tag}_amplify_ns = 1e9 * amplify
let {tag}_xp_held = xp_held
let {tag}_xn_held = xn_held
print {tag}_supply_start_ua {tag}_amplify_ns {tag}_xp_held {tag}_xn_held
"""

SETTLE_READ = """
let resd = v(resp) - v(resn)
meas tran amplify_start when v(p1)=0.9 rise={amplify}
let t150 = amplify_start + 150n
let t250 = amplify_start + 250n
let t350 = amplify_start + 350n
let tsample = amplify_start + amplify
meas tran vstart find resd at=$&amplify_start
meas tran v150 find resd at=$&t150
meas tran v250 find resd at=$&t250
meas tran v350 find resd at=$&t350
meas tran vsample find resd at=$&tsample
meas tran vend find resd at={end:.6e}
let {tag}_vstart = vstart
let {tag}_v150 = v150
let {tag}_v250 = v250
let {tag}_v350 = v350
let {tag}_vsample = vsample
let {tag}_vend = vend
print {tag}_vstart {tag}_v150 {tag}_v250 {tag}_v350 {tag}_vsample {tag}_vend
"""

CASE_NAMES = ["supply_start_ua", "amplify_ns", "xp_held", "xn_held"]
SETTLE_NAMES = ["vstart", "v150", "v250", "v350", "vsample", "vend"]


RESET_PERIODS = 2


def stage_sources(reset_periods=RESET_PERIODS):
    """CLK, reset and samp: reset periods, the p1 in which the SHA samples x, the p2 in which the
    MDAC samples it, then a p1 held to the end of the run."""
    points = []
    for k in range(reset_periods + 1):
        start = "0" if k == 0 else f"{{{k}*period + tedge}}"
        points.append(f"{start} {{vdd}} {{{k}*period + period/2}} {{vdd}} "
                      f"{{{k}*period + period/2 + tedge}} 0 {{{k + 1}*period}} 0")
    points.append(f"{{{reset_periods + 1}*period + tedge}} {{vdd}}")
    release = reset_periods - 0.75
    samp_end = reset_periods + 0.7
    return "\n".join([
        "VCLK clk_s 0 pwl(" + "\n+ ".join(points) + ")",
        "RCLK clk_s clk {rs_clk}",
        f"VRST rst_s 0 pwl(0 {{vdd}} {{{release}*period}} {{vdd}} {{{release}*period+tedge}} 0)",
        "RRST rst_s rst {rs_clk}",
        f"VSAMP samp_s 0 pwl(0 {{vdd}} {{{samp_end}*period}} {{vdd}} {{{samp_end}*period+tedge}} 0)",
        "RSAMP samp_s samp {rs_clk}",
    ])


def stage_deck(name, title, corner, cases, stop, settle, reset_periods=RESET_PERIODS):
    """One transient a case; cases are x values, each with its ideal decision."""
    control = ["", ".control", "set num_threads=1", "set numdgt=10", "save v(resp) v(resn) v(xp) v(xn) v(p1) v(p1e) v(p2e) i(VDD)"]
    for index, x in enumerate(cases):
        dh, dl = decision(x)
        tag = f"case{index}"
        control.append(STAGE_CASE.format(x=x, dh=dh, dl=dl, stop=stop, tag=tag, sample=reset_periods))
        if settle:
            control.append(SETTLE_READ.format(tag=tag, end=stop - 10e-9, amplify=reset_periods + 1))
        control.append("destroy all")
    control.append(".endc")
    body = "\n".join([f".param period={corner.period:.9e}", (ROOT / "benches/model_stage.inc").read_text(),
                      "* clock, reset and samp", stage_sources(reset_periods)] + control)
    output, seconds = run(name, deck_text(title, corner, body, ["cells/sha.sp"]), corner)
    names = CASE_NAMES + (SETTLE_NAMES if settle else [])
    cases_read = [read_figures(output, [f"case{index}_{item}" for item in names]) for index in range(len(cases))]
    return [{item: case[f"case{index}_{item}"] for item in names} for index, case in enumerate(cases_read)], seconds


SHA_LEVELS = (0.25, -0.25, 0.5, -0.5)


def sha_gains(x, plus, minus):
    """Hold gain of each half and of the difference, between +x and -x, from the held outputs."""
    gain_p = (plus["xp_held"] - minus["xp_held"]) / x
    gain_n = (minus["xn_held"] - plus["xn_held"]) / x
    return gain_p, gain_n, (gain_p + gain_n) / 2


def amplify_start(corner, reset_periods=RESET_PERIODS):
    return (reset_periods + 1) * corner.period


def sha_gain(corner, reset_periods=RESET_PERIODS):
    stop = amplify_start(corner, reset_periods) + 10e-9
    cases, seconds = stage_deck("model_sha", "model: SHA hold gain", corner, SHA_LEVELS, stop, settle=False,
                                reset_periods=reset_periods)
    found = {}
    for level, plus, minus in ((0.25, cases[0], cases[1]), (0.5, cases[2], cases[3])):
        key = f"{int(level * 1000):03d}"
        found[f"gain_p_{key}"], found[f"gain_n_{key}"], found[f"gain_{key}"] = sha_gains(level, plus, minus)
    found["supply_start_ua"] = cases[0]["supply_start_ua"]
    return found, seconds


def tail_tau(e1, e2, t1, t2):
    if not (e1 > e2 > 0):
        raise ValueError(f"errors {e1} and {e2} do not fall towards the end value")
    return (t2 - t1) / math.log(e1 / e2)


def exponential_start_delay(e0, e1, e2, t1, t2):
    """tau from two errors on the tail, and the delay by which an exponential through them starts
    after the step (the settling bench's slewing time, never below zero)."""
    if not e0 > e1:
        raise ValueError(f"error {e1} at {t1} s is not below the step's {e0}")
    tau = tail_tau(e1, e2, t1, t2)
    return tau, max(t1 - tau * math.log(e0 / e1), 0.0)


def slew_rate_from(step, tau, delay):
    """Slew rate that gives a slewing-then-one-pole response the observed tail.

    Slewing at SR until the error is SR tau, which takes (step - SR tau) / SR, then a pole: the tail
    is SR tau exp(-(t - slewing) / tau). Equal to step exp(-(t - delay) / tau) when, with
    r = step / (SR tau), r - 1 - ln r = delay / tau. No delay means no slewing, r = 1.
    """
    target = delay / tau
    low, high = 1.0, 2.0
    while high - 1 - math.log(high) < target:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if middle - 1 - math.log(middle) < target:
            low = middle
        else:
            high = middle
    return step / ((low + high) / 2 * tau)


def settling_parameters(case, t1=150e-9, t2=250e-9):
    """Slewing then one pole from one case's residue. A tail that has passed the end value by t1
    (an overshoot, seen on small steps) moved faster than any slewing, so it counts as none."""
    step = abs(case["vstart"] - case["vend"])
    e0, e1, e2 = (case[name] - case["vend"] for name in ("vstart", "v150", "v250"))
    if e1 * e2 <= 0:
        raise ValueError(f"errors {e1} and {e2} at {t1} and {t2} s are not one decaying tail")
    if e0 * e1 > 0:
        tau, delay = exponential_start_delay(abs(e0), abs(e1), abs(e2), t1, t2)
    else:
        tau, delay = tail_tau(abs(e1), abs(e2), t1, t2), 0.0
    # With no slewing seen, any rate above step / tau fits, and the loop takes none at all, since a
    # bound from a small step would slew the larger ones that were never seen to slew.
    rate = slew_rate_from(step, tau, delay) if delay > 0 else math.inf
    return {"tau": tau, "delay": delay, "slew_rate": rate, "slew_rate_bound": step / tau, "step": step,
            "amplify_time": case["amplify_ns"] * 1e-9, "error_350": case["v350"] - case["vend"]}


SETTLE_LEVELS = (0.5, -0.5)


def settle(corner, levels=SETTLE_LEVELS, reset_periods=RESET_PERIODS):
    """Full-scale residues (x = +-VREF, D = +-1) settle through the largest step. The slowest case
    (largest tau, then lowest slew rate) stands for the stage."""
    stop = amplify_start(corner, reset_periods) + 1e-6
    cases, seconds = stage_deck("model_settle", "model: MDAC residue settling", corner, levels, stop, settle=True,
                                reset_periods=reset_periods)
    found = [settling_parameters(case) for case in cases]
    worst = max(found, key=lambda item: (item["tau"], -item["slew_rate"]))
    return {**worst, "cases": found, "supply_start_ua": cases[0]["supply_start_ua"]}, seconds


def offset(corner, reset_periods=RESET_PERIODS):
    """Residue at x = 0 with D = 0, read where the SHA's sample of it ends."""
    stop = amplify_start(corner, reset_periods) + 0.6 * corner.period
    [case], seconds = stage_deck("model_offset", "model: stage offset", corner, [0.0], stop, settle=True,
                                 reset_periods=reset_periods)
    return {"offset": case["vsample"], "supply_start_ua": case["supply_start_ua"]}, seconds


# noise of each phase's network (.noise, integrated over the band that each sampling edge sees)

# The integral starts at a tenth of the clock rate, since the offset storage of every cycle
# removes most of the amplifiers' noise below it. 100 GHz is far above every switch and capacitor pole.
NOISE_STOP = 100e9

NOISE_CASES = {
    # MDAC samples x (and the SHA's hold noise) in p2
    "mdac_sample": ("mdac_charge", "phase1 = 0, phase2 = 1, clock_comp = 0, sample_input = 0, select_zero = 0"),
    # SHA samples the residue while the MDAC amplifies with D = 0 in p1
    "sha_residue": ("sha_charge", "phase1 = 1, phase2 = 0, clock_comp = 1, sample_input = 0, select_zero = 1"),
    # SHA samples VIN through rs_in in the p1 of cycle 0
    "sha_input": ("sha_charge", "phase1 = 1, phase2 = 0, clock_comp = 1, sample_input = 1, select_zero = 1"),
}


def noise_control(corner, work):
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for case, (node, settings) in NOISE_CASES.items():
        for setting in settings.split(","):
            lines.append(f"alterparam {setting.strip()}")
        lines += ["reset",
                  f"noise v({node}) vnoise_in dec 20 {0.1 / corner.period:.6e} {NOISE_STOP:.6e} 1",
                  f"write {work}/noise_{case}.raw all",
                  "destroy all"]
    return "\n".join(lines + [".endc"])


def ota_devices(netlist):
    """Instance names in the drawn mdac_core that touch one of its amplifier's inner nets (xota_*).
    The schematic's amplifier is its own instance (xota), which names itself."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+mdac_core\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise DeckError(f"no mdac_core in {netlist}")
    found = set()
    for line in body.group(0).splitlines()[1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            if any(net.lower().startswith("xota_") for net in nets):
                found.add(fields[0].lower())
    return found


def noise_part(device, mdac_amplifier):
    """kt_c, ota or other for one device of a noise plot, named by its path (m.xmdac.x4.msky130...)."""
    path = device.split(".")
    top = path[1] if len(path) > 1 and len(path[0]) == 1 else path[0]
    if top in ("xamp", "xbias"):
        return "ota"
    if top == "xmdac":
        return "ota" if len(path) > 2 and (path[2] == "xota" or path[2] in mdac_amplifier) else "kt_c"
    if top == "xnet" or top.startswith("r"):
        return "kt_c"
    return "other"


def device_totals(values):
    """Each device's integrated noise. ngspice gives a device's total (onoise_total.m.<path>,
    onoise_total_<resistor>) and each of its generators under the total's name with a suffix
    (.id, .rd, _thermal and so on), so a total is a name that another name extends."""
    names = {name for name in values if name.startswith("onoise_total") and name != "onoise_total"}
    totals = {head for name in names for head in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0])
              if head != name and head in names}
    return {name[len("onoise_total") + 1:]: values[name] for name in totals}


def noise_parts(values, mdac_amplifier):
    """rms of each part from the devices' integrated noise; their squares must add up to the total."""
    total = values.get("onoise_total")
    if total is None:
        raise DeckError("no onoise_total in the noise plot")
    squares = {"kt_c": 0.0, "ota": 0.0, "other": 0.0}
    for device, value in device_totals(values).items():
        squares[noise_part(device, mdac_amplifier)] += value**2
    if not math.isclose(sum(squares.values()), total**2, rel_tol=0.02):
        raise DeckError(f"the parts add up to {math.sqrt(sum(squares.values())):.4g} V rms, "
                        f"the total is {total:.4g} V rms")
    return {part: math.sqrt(square) for part, square in squares.items()} | {"total": total}


def combine(*parts):
    """rms sum, part by part, of independent noise parts."""
    return {key: math.sqrt(sum(part[key] ** 2 for part in parts)) for key in parts[0]}


def noise(corner):
    body = (f".include {ROOT}/benches/loop_fixture.inc\n" + (ROOT / "benches/model_noise.inc").read_text()
            + noise_control(corner, corner.work))
    output, seconds = run("model_noise", deck_text("model: noise of each phase's network", corner, body), corner)
    amplifier = ota_devices(corner.netlist)
    phases = {case: noise_parts(read_raw(corner.work / f"noise_{case}.raw"), amplifier) for case in NOISE_CASES}
    return {
        "phases": phases,
        "sample": combine(phases["sha_input"], phases["mdac_sample"]),
        "pass": combine(phases["sha_residue"], phases["mdac_sample"]),
    }, seconds


def input_referred(sample, later, stage_gain, passes=10):
    """rms at the input: the first sample as it is, pass k's noise divided by the stage gain k times."""
    weight = sum(stage_gain ** (-2 * k) for k in range(1, passes + 1))
    return math.sqrt(sample**2 + later**2 * weight)
