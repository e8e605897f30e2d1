"""Dynamic and static figures of the behavioural loop, and the error budget behind its SNDR."""

import math
from dataclasses import dataclass, replace

import numpy as np

from model.ideal import BITS, DECISIONS, VREF
from model.loop import convert, run
from model.parameters import Parameters

RECORD = 4096
CYCLES = 2039
FULL_SCALE = VREF
AMPLITUDE = FULL_SCALE * 10 ** (-0.5 / 20)


def sine_record(amplitude=AMPLITUDE, samples=RECORD, cycles=CYCLES):
    """Coherent sine at fin = cycles / samples * fs, so it needs no window."""
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples repeat the same phases")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def bin_powers(codes):
    """One-sided power in bins 1 to N/2, DC dropped."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or codes.size % 2 or not np.all(np.isfinite(codes)):
        raise ValueError(f"expected an even record of finite codes, got shape {codes.shape}")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    return power[1:]


def sndr_db(codes, cycles=CYCLES):
    power = bin_powers(codes)
    signal = power[cycles - 1]
    return 10 * math.log10(signal / (power.sum() - signal))


def sfdr_db(codes, cycles=CYCLES):
    power = bin_powers(codes)
    signal = power[cycles - 1]
    return 10 * math.log10(signal / np.delete(power, cycles - 1).max())


def enob(sndr):
    return (sndr - 1.76) / 6.02


def dynamic_figures(parameters, rng=None, amplitude=AMPLITUDE):
    codes = convert(sine_record(amplitude), parameters, rng)
    sndr = sndr_db(codes)
    return {"sndr_db": sndr, "sfdr_db": sfdr_db(codes), "enob": enob(sndr)}


def histogram_linearity(codes, start, step):
    """Best-fit INL and DNL (LSB) of codes 1 to 1022 from the codes of a ramp of even steps.

    The transitions are read from the cumulative counts, so a non-monotonic transfer still gives a
    width for each code (zero for a missing code).
    """
    counts = np.bincount(np.asarray(codes), minlength=2**BITS)
    if counts.size != 2**BITS or counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp must reach both end codes and no code beyond them")

    transitions = start + step * np.cumsum(counts)[:-1]
    index = np.arange(1, 2**BITS)
    slope, intercept = np.polyfit(index, transitions, 1)
    inl = (transitions - (intercept + slope * index)) / slope
    dnl = np.diff(transitions) / slope - 1
    return inl, dnl


def linearity(parameters, rng=None, per_code=16, reach=0.6):
    step = 2 * FULL_SCALE / 2**BITS / per_code
    ramp = np.arange(-reach, reach, step)
    return histogram_linearity(convert(ramp, parameters, rng), -reach, step)


def figures(parameters, rng=None):
    inl, dnl = linearity(parameters)
    return {**dynamic_figures(parameters, rng), "inl_lsb": float(np.abs(inl).max()), "dnl_lsb": float(np.abs(dnl).max())}


# error budget

STATIC = {
    "sha_gain": ("sha_gain",),
    "ratio": ("charge_gain", "reference_gain"),
    "finite_gain": ("ota_gain", "feedback_factor"),
    "settling": ("slew_rate", "tau", "amplify_time"),
    "offset": ("offset",),
}


def estimate(found, residue, vref):
    """Input read through ideal weights with the last residue resolved exactly."""
    weights = vref * 2.0 ** -np.arange(1, DECISIONS + 1)
    return found @ weights + residue * 2.0**-DECISIONS


def fit_out_signal(error, vin):
    """Gain on the input and rms of what is left once DC and the fundamental are fitted out."""
    basis = np.column_stack([np.ones_like(vin), vin])
    fit, *_ = np.linalg.lstsq(basis, error, rcond=None)
    rest = error - basis @ fit
    return 1 + fit[1], math.sqrt(np.mean(rest**2))


@dataclass(frozen=True)
class Budget:
    """Input-referred rms parts (V) and the signal they are set against."""

    parts: dict
    signal_rms: float
    lsb: float

    @property
    def total_rms(self):
        return math.sqrt(sum(value**2 for value in self.parts.values()))

    @property
    def sndr_db(self):
        return 20 * math.log10(self.signal_rms / self.total_rms)

    def in_lsb(self, name):
        return self.parts[name] / self.lsb


def error_budget(parameters, amplitude=AMPLITUDE):
    """Each static error alone on an ideal loop, then the noise referred through ideal stage gains."""
    vin = sine_record(amplitude)
    ideal = Parameters(vref=parameters.vref, swing=parameters.swing)

    def static_error(trial):
        found, residue = run(vin, trial)
        return fit_out_signal(estimate(found, residue, trial.vref) - vin, vin)

    gain = float(static_error(parameters)[0])
    parts = {}
    for name, fields in STATIC.items():
        trial = replace(ideal, **{field: getattr(parameters, field) for field in fields})
        parts[name] = float(static_error(trial)[1] / gain)

    # pass k's noise reaches the output with weight 2^-(k-1)
    later = sum(4.0**-k for k in range(1, DECISIONS))
    lsb = 2 * parameters.vref / 2**BITS
    parts["sample"] = parameters.noise_sample / gain
    parts["passes"] = parameters.noise_pass * math.sqrt(later) / gain
    parts["quantization"] = lsb / math.sqrt(12) / gain
    return Budget(parts, amplitude / math.sqrt(2), lsb)
