import math
from dataclasses import replace

import numpy as np
import pytest

from model.ideal import LSB, ideal_code, loop_code
from model.loop import convert, decisions, gain_factor, mdac_target, one_pass, settle
from model.parameters import Parameters
from model.spectrum import (dynamic_figures, enob, error_budget, histogram_linearity, linearity, sfdr_db,
                            sine_record, sndr_db)

IDEAL = Parameters()
NOISY = replace(IDEAL, noise_sample=150e-6, noise_pass=150e-6)
GRID = np.arange(-0.55, 0.55, 0.37e-3) + 0.1 * LSB


def test_ideal_parameters_give_the_ideal_loop():
    assert list(convert(GRID, IDEAL)) == [loop_code(vin) for vin in GRID]
    assert convert(0.15, IDEAL) == 665


def test_charge_gain_error_shifts_the_code():
    # 2.02 leaves 2e * 0.25 V = 5 mV after the first pass, which the later passes read as about 2.6 LSB
    high = replace(IDEAL, charge_gain=2.02)
    assert decisions(0.25, high) == [1, 0, 0, 0, 0, 0, 1, -1, 1, -1, 1]
    assert loop_code(0.25) == 768
    assert convert(0.25, high) == 770
    assert convert(0.25, replace(IDEAL, charge_gain=1.98)) == 765


def test_finite_gain_factor():
    flat = replace(IDEAL, ota_gain=((0.0, 1000.0),), feedback_factor=0.35)
    assert gain_factor(0.2, flat) == pytest.approx(350 / 351, rel=1e-12)
    assert mdac_target(0.1, 0, flat) == pytest.approx(0.2 * 350 / 351, rel=1e-12)
    assert mdac_target(0.3, 1, flat) == pytest.approx(0.1 * 350 / 351, rel=1e-12)
    assert gain_factor(0.2, IDEAL) == 1.0


def test_gain_table_lookup():
    # a one-sided table is read at the magnitude and held at its ends
    one_sided = replace(IDEAL, ota_gain=((0.0, 2000.0), (0.4, 1000.0)), feedback_factor=0.5)
    assert gain_factor(-0.2, one_sided) == pytest.approx(1 / (1 + 1 / 750), rel=1e-12)
    assert gain_factor(0.6, one_sided) == pytest.approx(1 / (1 + 1 / 500), rel=1e-12)

    signed = replace(one_sided, ota_gain=((-0.4, 1000.0), (0.0, 2000.0), (0.4, 1500.0)))
    assert gain_factor(0.2, signed) == pytest.approx(1 / (1 + 1 / 875), rel=1e-12)
    assert gain_factor(-0.2, signed) == pytest.approx(1 / (1 + 1 / 750), rel=1e-12)

    with pytest.raises(ValueError):
        gain_factor(0.1, replace(IDEAL, ota_gain=((0.0, math.inf), (0.4, 1000.0))))
    with pytest.raises(ValueError):
        gain_factor(0.1, replace(IDEAL, ota_gain=((0.4, 1000.0), (0.0, 2000.0))))


def test_exponential_settling():
    # 0.2 V with tau = 50 ns over 350 ns leaves 0.2 e^-7
    linear = replace(IDEAL, tau=50e-9, amplify_time=350e-9)
    assert settle(0.2, linear) == pytest.approx(0.19981762, abs=1e-8)
    assert settle(-0.2, linear) == pytest.approx(-0.19981762, abs=1e-8)
    assert one_pass(0.1, linear)[1] == pytest.approx(0.19981762, abs=1e-8)


def test_slewing_then_settling():
    # 2 V/us slews the first 0.1 V in 50 ns, then 0.1 V decays over 300 ns to 0.1 e^-6
    slewing = replace(IDEAL, tau=50e-9, slew_rate=2e6, amplify_time=350e-9)
    assert settle(0.2, slewing) == pytest.approx(0.19975212, abs=1e-8)

    # 0.4 V/us never leaves the slew in 350 ns, so it reaches 0.14 V
    slow = replace(slewing, slew_rate=0.4e6)
    assert settle(0.2, slow) == pytest.approx(0.14, abs=1e-12)
    assert settle(-0.2, slow) == pytest.approx(-0.14, abs=1e-12)
    assert settle(0.2, replace(IDEAL, slew_rate=0.4e6)) == pytest.approx(0.14, abs=1e-12)


def test_residue_saturates_at_swing():
    # 4 * 0.45 V - 0.5 V = 1.3 V, held at the 0.6 V swing
    wrong_ratio = replace(IDEAL, charge_gain=4.0)
    assert one_pass(0.45, wrong_ratio) == (1, pytest.approx(0.6))
    assert one_pass(-0.45, wrong_ratio) == (-1, pytest.approx(-0.6))

    codes = convert(GRID, wrong_ratio)
    assert codes.min() >= 0 and codes.max() <= 1023
    assert np.mean(codes != [loop_code(vin) for vin in GRID]) > 0.5


def test_threshold_shift_is_corrected():
    shifted = replace(IDEAL, threshold_high=0.135, threshold_low=-0.115)
    assert decisions(0.13, IDEAL)[:2] == [1, -1]
    assert decisions(0.13, shifted)[:2] == [0, 1]
    assert convert(0.13, shifted) == convert(0.13, IDEAL) == 645

    # the last decision has nothing after it, so codes may move next to a transition
    moved = convert(GRID, shifted) - convert(GRID, IDEAL)
    assert np.abs(moved).max() <= 1
    assert np.mean(moved != 0) < 0.02


def test_noise_is_seeded():
    assert list(convert(GRID, NOISY)) == list(convert(GRID, IDEAL))
    first = convert(GRID, NOISY, np.random.default_rng(7))
    again = convert(GRID, NOISY, np.random.default_rng(7))
    other = convert(GRID, NOISY, np.random.default_rng(8))
    assert list(first) == list(again)
    assert list(first) != list(other)
    assert list(first) != list(convert(GRID, IDEAL))


def test_spectrum_figures_known_record():
    # a 1e-3 spur gives 60 dB of both, whatever its bin
    record = sine_record(1.0) + 1e-3 * np.cos(2 * np.pi * 100 * np.arange(4096) / 4096) + 3.0
    assert sndr_db(record) == pytest.approx(60.0, abs=1e-9)
    assert sfdr_db(record) == pytest.approx(60.0, abs=1e-9)

    # at Nyquist the same amplitude carries twice the power of a sine
    record = sine_record(1.0) + 1e-3 * (-1.0) ** np.arange(4096)
    assert sfdr_db(record) == pytest.approx(10 * math.log10(0.5e6), abs=1e-9)


def test_ideal_quantizer_sndr():
    vin = sine_record(0.5 - 0.1 * LSB)
    assert sndr_db([ideal_code(value) for value in vin]) == pytest.approx(61.96, abs=0.5)
    assert dynamic_figures(IDEAL, amplitude=0.5 - 0.1 * LSB)["sndr_db"] == pytest.approx(61.96, abs=0.5)


def test_noise_at_the_quantization_level_costs_3_db():
    # 282 uV rms is LSB / sqrt(12)
    clean = dynamic_figures(IDEAL)["sndr_db"]
    noisy = dynamic_figures(replace(IDEAL, noise_sample=282e-6), np.random.default_rng(3))["sndr_db"]
    assert clean - noisy == pytest.approx(3.0, abs=0.3)


def test_enob():
    assert enob(61.96) == pytest.approx(10.0)
    assert enob(1.76) == 0.0
    assert enob(55.94) == pytest.approx(9.0)


def test_budget_adds_up_to_the_sndr():
    budget = error_budget(NOISY)
    simulated = dynamic_figures(NOISY, np.random.default_rng(1))["sndr_db"]
    assert budget.sndr_db == pytest.approx(simulated, abs=0.5)
    assert budget.parts["sample"] == pytest.approx(150e-6)
    assert budget.parts["passes"] == pytest.approx(150e-6 / math.sqrt(3), rel=1e-5)
    assert budget.in_lsb("quantization") == pytest.approx(1 / math.sqrt(12))
    assert budget.parts["ratio"] == 0.0


def test_budget_sees_a_ratio_error():
    wrong = replace(NOISY, charge_gain=2.004)
    budget = error_budget(wrong)
    assert budget.in_lsb("ratio") > 0.1
    assert budget.sndr_db == pytest.approx(dynamic_figures(wrong, np.random.default_rng(1))["sndr_db"], abs=0.5)


def test_linearity_from_a_known_transfer():
    # code 601 missing, 600 twice as wide: its upper transition sits 1 LSB late
    step = LSB / 16
    ramp = np.arange(-0.6, 0.6, step)
    codes = np.array([ideal_code(value) for value in ramp])
    codes[codes == 601] = 600
    inl, dnl = histogram_linearity(codes, -0.6, step)
    assert dnl[599] == pytest.approx(1.0, abs=0.01)
    assert dnl[600] == pytest.approx(-1.0, abs=0.01)
    assert inl[600] == pytest.approx(1.0, abs=0.01)
    assert np.abs(np.delete(inl, 600)).max() < 0.01


def test_ideal_loop_is_linear():
    inl, dnl = linearity(IDEAL)
    assert np.abs(inl).max() < 0.01
    assert np.abs(dnl).max() < 0.01
