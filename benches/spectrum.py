"""Coherent sine through the transistor converter: SNDR, SFDR and ENOB of its codes, of the
behavioural model with this corner's parameters and of the ideal loop, on the same samples."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv import (CONVERSION, FIRST_SAMPLE, deck, input_sources, read_outputs, run_deck,  # noqa: E402
                          sequence_codes, sequence_periods)
from benches import model_params as decks  # noqa: E402
from benches.model import SEED, extract  # noqa: E402
from model.ideal import VREF, loop_code  # noqa: E402
from model.loop import convert  # noqa: E402
from model.spectrum import bin_powers, enob, sfdr_db, sndr_db  # noqa: E402

SAMPLES = 64
RUNS = 4
MOST_RUNS = 4
AMPLITUDE_DBFS = -0.5
# Half a phase step keeps every sample off zero, which is a code edge.
START_PHASE = math.pi / SAMPLES


def cycles(samples):
    """Input cycles in the record: samples / 2 - 1, odd and so prime to a power of two."""
    if samples < 4 or samples & (samples - 1):
        raise ValueError(f"a coherent record needs a power of two of at least 4 samples, not {samples}")
    return samples // 2 - 1


def amplitude():
    """Peak differential input, VREF being full scale."""
    return VREF * 10 ** (AMPLITUDE_DBFS / 20)


def sample_values(samples):
    """The differential input at each sample instant."""
    return [amplitude() * math.sin(2 * math.pi * cycles(samples) * n / samples + START_PHASE)
            for n in range(samples)]


def split(samples, runs):
    """(first sample, count) of each run, in order and as even as the count allows."""
    if not 1 <= runs <= min(samples, MOST_RUNS):
        raise ValueError(f"{runs} runs for {samples} samples; at most {MOST_RUNS} run side by side")
    bounds = [round(k * samples / runs) for k in range(runs + 1)]
    return [(first, last - first) for first, last in zip(bounds, bounds[1:])]


def input_frequency(samples, period):
    return cycles(samples) / (samples * CONVERSION * period)


def source_phase(first, samples):
    """Phase of the run's sine at time 0 (rad), so that its first sample, FIRST_SAMPLE periods in,
    is sample `first` of the record."""
    advance = 2 * math.pi * cycles(samples) * first / samples
    lead = 2 * math.pi * cycles(samples) * FIRST_SAMPLE / (samples * CONVERSION)
    return (START_PHASE + advance - lead) % (2 * math.pi)


def sine_sources(frequency, phase):
    """VINP and VINN about vcm, each half of the differential sine."""
    degrees = math.degrees(phase)
    half = amplitude() / 2
    return (f"VINP inp 0 sin({{vcm}} {half:.9g} {frequency:.9g} 0 0 {degrees:.9g})\n"
            f"VINN inn 0 sin({{vcm}} {-half:.9g} {frequency:.9g} 0 0 {degrees:.9g})")


def run_text(first, count, samples, header, netlist, period):
    """conv.py's converter deck for `count` conversions back to back, its DC input replaced by the sine."""
    text = deck(0.0, header, netlist, ROOT, period, periods=sequence_periods(count))
    dc = input_sources(0.0)
    if text.count(dc) != 1:
        raise ValueError("the converter deck no longer holds the DC input sources that the sine replaces")
    text = text.replace(dc, sine_sources(input_frequency(samples, period), source_phase(first, samples)))
    _, rest = text.split("\n", 1)
    return f"badc_cyclic10 sine run, samples {first} to {first + count - 1} of {samples}\n{rest}"


def figures(codes, samples):
    """SNDR (dB), SFDR (dB) and ENOB of a coherent record, from its one-sided bins up to Nyquist, DC
    left out, as the model bench reads its record."""
    if len(codes) != samples:
        raise ValueError(f"{len(codes)} codes for a record of {samples}")
    power = bin_powers(codes)
    signal = cycles(samples)
    others = numpy.delete(power, signal - 1)
    if power[signal - 1] <= 0:
        raise ValueError("the record holds no signal at the input bin")
    if others.sum() <= 0:
        return math.inf, math.inf, math.inf
    sndr = sndr_db(codes, signal)
    return sndr, sfdr_db(codes, signal), enob(sndr)


def run_one(first, count, samples, work, header, netlist, period, vdd):
    """One run of back-to-back conversions in its own folder: its codes and the run time of one
    simulated clock period (s)."""
    folder = work / f"run{first}"
    folder.mkdir(exist_ok=True)
    text = run_text(first, count, samples, header, netlist, period).replace("{dir}", str(folder))
    start = time.monotonic()
    run_deck(text, folder, "spectrum", ["outputs.txt"])
    seconds = time.monotonic() - start
    found = sequence_codes(read_outputs(folder / "outputs.txt"), vdd, period, count)
    return [code for _, code in found], seconds / sequence_periods(count)


def write_codes(path, inputs, codes, ideal, modelled):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["sample,vin_v,code,ideal_code,model_code"]
    lines += [f"{n},{vin:.6f},{code},{reference},{model}"
              for n, (vin, code, reference, model) in enumerate(zip(inputs, codes, ideal, modelled))]
    path.write_text("\n".join(lines) + "\n")


def main():
    samples = int(os.environ.get("SPECTRUM_SAMPLES", SAMPLES))
    runs = int(os.environ.get("SPECTRUM_RUNS", RUNS))
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    parts = split(samples, runs)
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(run_one, first, count, samples, work, header, netlist, period, vdd)
                for first, count in parts]
        results = [job.result() for job in jobs]
    codes = [code for run_codes, _ in results for code in run_codes]
    slowest = max(seconds for _, seconds in results)
    longest = max(count for _, count in parts)

    inputs = sample_values(samples)
    ideal = [loop_code(vin) for vin in inputs]

    # The model with this corner's parameters, from its own decks, on the same samples: with its
    # noise, and quiet, as the transistor runs are, since a transient carries no device noise
    parameters, _, _ = extract(decks.Corner.from_environment())
    modelled = [int(code) for code in convert(numpy.array(inputs), parameters, numpy.random.default_rng(SEED))]
    quiet = [int(code) for code in convert(numpy.array(inputs), parameters)]

    print(f"samples = {samples}")
    print(f"runs = {len(parts)}")
    write_codes(ROOT / "build" / "spectrum" / f"codes_{corner}.csv", inputs, codes, ideal, modelled)

    for name, record in (("", codes), ("model_", modelled), ("model_quiet_", quiet), ("ideal_", ideal)):
        sndr, sfdr, enob = figures(record, samples)
        print(f"{name}sndr_db = {sndr:.2f}")
        print(f"{name}sfdr_db = {sfdr:.2f}")
        print(f"{name}enob = {enob:.2f}")
    print(f"code_difference_max = {max(abs(code - reference) for code, reference in zip(codes, ideal))}")
    print(f"model_difference_max = {max(abs(code - reference) for code, reference in zip(codes, modelled))}")
    print(f"model_quiet_difference_max = {max(abs(code - reference) for code, reference in zip(codes, quiet))}")
    print(f"conversion_s = {slowest * CONVERSION:.1f}")
    print(f"run_minutes = {slowest * sequence_periods(longest) / 60:.1f}")


if __name__ == "__main__":
    main()
