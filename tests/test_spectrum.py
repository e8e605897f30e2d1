import math
import re

import pytest

from benches.conv import CONVERSION, FIRST_SAMPLE
from benches.spectrum import (amplitude, cycles, figures, input_frequency, run_text, sample_values, sine_sources,
                              source_phase, split)
from model.ideal import loop_code

PERIOD = 909e-9


def test_record_is_coherent():
    assert cycles(64) == 31
    assert math.gcd(cycles(64), 64) == 1
    assert input_frequency(64, PERIOD) == pytest.approx(31 / 64 / (CONVERSION * PERIOD))
    with pytest.raises(ValueError):
        cycles(48)


def test_amplitude_is_half_a_db_under_full_scale():
    assert 20 * math.log10(amplitude() / 0.5) == pytest.approx(-0.5)


def test_runs_cover_the_record_in_order():
    assert split(64, 4) == [(0, 16), (16, 16), (32, 16), (48, 16)]
    assert split(4, 2) == [(0, 2), (2, 2)]
    assert sum(count for _, count in split(64, 3)) == 64
    with pytest.raises(ValueError):
        split(64, 5)
    with pytest.raises(ValueError):
        split(2, 3)


def test_each_run_samples_its_own_part_of_the_sine():
    samples = 64
    values = sample_values(samples)
    frequency = input_frequency(samples, PERIOD)
    for first, count in split(samples, 4):
        phase = source_phase(first, samples)
        for k in range(count):
            instant = (FIRST_SAMPLE + k * CONVERSION) * PERIOD
            seen = amplitude() * math.sin(2 * math.pi * frequency * instant + phase)
            assert seen == pytest.approx(values[first + k], abs=1e-9)


def test_no_sample_on_zero():
    assert min(abs(vin) for vin in sample_values(64)) > 1e-3


def test_sources_are_opposite_halves():
    text = sine_sources(48437.5, math.pi / 2)
    plus, minus = text.splitlines()
    plus_args = re.search(r"sin\((.*)\)", plus).group(1).split()
    minus_args = re.search(r"sin\((.*)\)", minus).group(1).split()
    assert plus.startswith("VINP inp 0") and minus.startswith("VINN inn 0")
    assert float(plus_args[1]) == pytest.approx(amplitude() / 2)
    assert float(minus_args[1]) == pytest.approx(-amplitude() / 2)
    assert float(plus_args[5]) == pytest.approx(90)


def test_run_deck_holds_the_sine_and_no_dc_input():
    text = run_text(16, 16, 64, "header.spice", "netlist.spice", PERIOD)
    assert text.splitlines()[0] == "badc_cyclic10 sine run, samples 16 to 31 of 64"
    assert "VINP inp 0 sin(" in text and "VINN inn 0 sin(" in text
    assert "{vcm + 0.0/2}" not in text


def test_ideal_quantiser_near_ten_bits():
    ideal = [loop_code(vin) for vin in sample_values(64)]
    sndr, sfdr, enob = figures(ideal, 64)
    assert 58 < sndr < 66
    assert sfdr > sndr
    assert enob == pytest.approx((sndr - 1.76) / 6.02)


def test_third_harmonic_sets_sfdr():
    samples = 64
    signal = cycles(samples)
    record = [512 + 400 * math.sin(2 * math.pi * signal * n / samples)
              + 0.4 * math.sin(2 * math.pi * 3 * signal * n / samples) for n in range(samples)]
    sndr, sfdr, _ = figures(record, samples)
    assert sfdr == pytest.approx(60, abs=0.01)
    assert sndr == pytest.approx(60, abs=0.01)


def test_short_record_fails():
    with pytest.raises(ValueError):
        figures([512] * 63, 64)
