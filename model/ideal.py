"""Ideal transfer of the converter and its 1.5-bit loop, the reference for the converter run."""

import math

VREF = 0.5
BITS = 10
DECISIONS = 11
LSB = 2 * VREF / 2**BITS


def ideal_code(vin, vref=VREF):
    """floor(Vin / LSB + 512), clipped to the output range."""
    if not math.isfinite(vin):
        raise ValueError(f"input {vin!r} is not a finite voltage")
    code = math.floor(vin / (2 * vref / 2**BITS) + 2 ** (BITS - 1))
    return min(max(code, 0), 2**BITS - 1)


def decisions(vin, vref=VREF, decisions=DECISIONS):
    """Decisions D1 to D11 of an ideal stage with thresholds at +-VREF/4."""
    if not math.isfinite(vin):
        raise ValueError(f"input {vin!r} is not a finite voltage")
    found, residue = [], vin
    for _ in range(decisions):
        d = 1 if residue > vref / 4 else -1 if residue < -vref / 4 else 0
        found.append(d)
        residue = 2 * residue - d * vref
    return found


def correct(found):
    """The logic's shift-add: S = sum D(i) 2^(11-i), CODE = floor((S + 2048) / 4) clipped."""
    if len(found) != DECISIONS or any(d not in (-1, 0, 1) for d in found):
        raise ValueError(f"expected {DECISIONS} decisions in -1, 0, +1, got {found!r}")
    total = sum(d * 2 ** (DECISIONS - 1 - i) for i, d in enumerate(found))
    return min(max((total + 2048) // 4, 0), 2**BITS - 1)


def loop_code(vin, vref=VREF):
    return correct(decisions(vin, vref))
