"""The 1.5-bit loop with its blocks' errors, one pass a function, on scalars or numpy arrays."""

import math

import numpy as np

from model.ideal import DECISIONS, correct


def sha_hold(v, parameters, noise=0.0):
    return parameters.sha_gain * v + noise


def decide(x, parameters):
    return np.where(x > parameters.threshold_high, 1, np.where(x < parameters.threshold_low, -1, 0))


def open_loop_gain(level, parameters):
    """A from the ota_gain table, linear in the level and held at the table's ends.

    A table whose levels are all zero or above is read at the output's magnitude, since the OTA is
    differential and such a table gives one polarity only.
    """
    table = np.array(parameters.ota_gain, dtype=float).reshape(-1, 2)
    levels, gains = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(levels)) and np.all(np.diff(levels) > 0)):
        raise ValueError(f"ota_gain levels must be finite and rising, got {parameters.ota_gain!r}")
    if np.any(np.isnan(gains)) or np.any(gains <= 0):
        raise ValueError(f"ota_gain gains must be positive, got {parameters.ota_gain!r}")

    if np.all(np.isinf(gains)):
        return np.full(np.shape(level), math.inf)
    if np.any(np.isinf(gains)):
        raise ValueError(f"ota_gain mixes infinite and finite gains: {parameters.ota_gain!r}")

    if levels[0] >= 0:
        level = np.abs(level)
    return np.interp(level, levels, gains)


def gain_factor(level, parameters):
    """Closed-loop factor 1 / (1 + 1 / (A beta))."""
    return 1 / (1 + 1 / (open_loop_gain(level, parameters) * parameters.feedback_factor))


def mdac_target(x, d, parameters):
    charge = parameters.charge_gain * x - d * parameters.reference_gain * parameters.vref
    return charge * gain_factor(charge, parameters) + parameters.offset


def settle(target, parameters):
    """Output at the end of amplify_time, starting from 0 V.

    The output slews while the error is above slew_rate * tau, where a single pole would ask for more
    than the slew rate, and decays with tau over the time that is left.
    """
    rate, tau, time = parameters.slew_rate, parameters.tau, parameters.amplify_time
    step = np.abs(target)

    # slewing
    linear_start = rate * tau if tau > 0 else 0.0
    slewing = np.maximum(step - linear_start, 0.0) / rate
    left = time - slewing

    # single pole over what is left
    if tau > 0:
        error = np.minimum(step, linear_start) * np.exp(-np.maximum(left, 0.0) / tau)
    else:
        error = np.zeros_like(step)
    error = np.where(left < 0, step - rate * time, error)

    return np.sign(target) * (step - error)


def saturate(residue, parameters):
    return np.clip(residue, -parameters.swing, parameters.swing)


def one_pass(v, parameters, noise=0.0):
    x = sha_hold(v, parameters, noise)
    d = decide(x, parameters)
    residue = saturate(settle(mdac_target(x, d, parameters), parameters), parameters)
    return d, residue


def run(vin, parameters, rng=None):
    """The 11 decisions (last axis) and the last residue for each input."""
    v = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(v)):
        raise ValueError(f"input {vin!r} holds a voltage that is not finite")

    found = []
    for index in range(DECISIONS):
        sigma = parameters.noise_sample if index == 0 else parameters.noise_pass
        noise = 0.0 if rng is None else rng.normal(0.0, sigma, v.shape)
        d, v = one_pass(v, parameters, noise)
        found.append(d)
    return np.stack(found, axis=-1), v


def decisions(vin, parameters, rng=None):
    found, _ = run(vin, parameters, rng)
    return found.tolist()


def convert(vin, parameters, rng=None):
    found, _ = run(vin, parameters, rng)
    if found.ndim == 1:
        return correct(found.tolist())
    return np.array([correct(row) for row in found.reshape(-1, DECISIONS).tolist()]).reshape(found.shape[:-1])
