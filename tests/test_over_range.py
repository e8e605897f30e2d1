import pytest

from benches.conv import (FIRST_SAMPLE, PERIODS, VALID_AFTER_SAMPLE, crossings, input_sources, pc_after_p2e,
                          sequence_codes, sequence_periods, valid_codes)
from benches.over_range import SEQUENCE, clock_stop, droop, judge, schedule, tag, target
from model.ideal import loop_code

PERIOD = 909e-9


def outputs(events, stop=60e-6, step=20e-9):
    """Rows of (time, valid, dout0..9): events are (time, code) with VALID high for 4 us from each."""
    rows, time = [], 0.0
    while time <= stop:
        code, valid = 0, 0.0
        for start, value in events:
            if time >= start - 1e-6:
                code = value
            if start <= time < start + 4e-6:
                valid = 1.8
        rows.append((time, valid, *[1.8 * ((code >> k) & 1) for k in range(10)]))
        time += step
    return rows


def test_every_valid_edge_gives_its_code():
    rows = outputs([(10e-6, 1023), (20e-6, 5), (30e-6, 600)])
    found = valid_codes(rows, 1.8, PERIOD)
    assert [code for _, code in found] == [1023, 5, 600]
    assert found[1][0] == pytest.approx(20e-6, abs=25e-9)


def test_no_valid_fails():
    with pytest.raises(ValueError):
        valid_codes(outputs([]), 1.8, PERIOD)


def test_targets_clip_outside_the_range():
    assert target(0.6) == 1023
    assert target(-0.8) == 0
    assert target(-0.45) == loop_code(-0.45)


def test_judge_finds_each_kind_of_miss():
    good = [target(vin) for vin in SEQUENCE]
    assert judge(SEQUENCE, good) == (0, 0, 0)

    # -0.45 V after +0.8 V, three codes high
    late = list(good)
    late[2] += 3
    assert judge(SEQUENCE, late) == (0, 3, 0)

    # an over-range code short of full scale, in both directions
    short = list(good)
    short[1] -= 5
    short[4] += 7
    assert judge(SEQUENCE, short) == (7, 0, 0)

    # +0.8 V wrapped to the bottom
    wrapped = list(good)
    wrapped[1] = 2
    clip, _, count = judge(SEQUENCE, wrapped)
    assert clip == 1021 and count == 1


def test_in_range_code_after_in_range_is_not_recovery():
    sequence = [0.1, -0.45]
    codes = [loop_code(0.1), loop_code(-0.45) + 9]
    assert judge(sequence, codes) == (0, 0, 0)


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        judge(SEQUENCE, [1023, 1023])


def test_schedule_steps_between_samples():
    steps = schedule([0.6, -0.45, 0.8], PERIOD)
    assert steps[0] == (0.0, 0.6)
    assert [vin for _, vin in steps] == [0.6, -0.45, 0.8]
    assert steps[2][0] - steps[1][0] == pytest.approx(11 * PERIOD)

    # every step at least five periods from the end of every sample
    sample_ends = [(FIRST_SAMPLE + 11 * k) * PERIOD for k in range(3)]
    for time, _ in steps[1:]:
        assert min(abs(time - end) for end in sample_ends) >= 5 * PERIOD


def test_sequence_codes_pair_each_pulse_with_its_conversion():
    rises = [(FIRST_SAMPLE + VALID_AFTER_SAMPLE + 11 * k) * PERIOD for k in range(3)]
    rows = outputs([(rise, code) for rise, code in zip(rises, (1023, 5, 600))], stop=sequence_periods(3) * PERIOD)
    assert [code for _, code in sequence_codes(rows, 1.8, PERIOD, 3)] == [1023, 5, 600]

    # a pulse missing from the first conversion shifts the rest, which is refused
    rows = outputs([(rise, code) for rise, code in zip(rises[1:], (5, 600))], stop=sequence_periods(3) * PERIOD)
    with pytest.raises(ValueError):
        sequence_codes(rows, 1.8, PERIOD, 2)
    with pytest.raises(ValueError):
        sequence_codes(rows, 1.8, PERIOD, 3)


def test_run_reads_the_last_code():
    assert sequence_periods(1) == PERIODS
    assert clock_stop(SEQUENCE) == FIRST_SAMPLE + 5 * 11 + VALID_AFTER_SAMPLE + 1


def test_tags():
    assert tag(0.6) == "p060"
    assert tag(-0.45) == "m045"


def test_input_schedule_sources():
    text = input_sources([(0.0, 0.0), (1e-6, -0.45)])
    assert "pwl(" in text
    assert "{vcm - (-0.45)/2}" in text
    with pytest.raises(ValueError):
        input_sources([(1e-6, 0.1)])


def test_droop_sign_and_size():
    rows = [(0.0, 1.0, 0.8), (1e-5, 1.0, 0.8), (2e-5, 0.999, 0.8)]
    assert droop(rows, 1e-5, 1e-5) == pytest.approx(-1e-3)
    with pytest.raises(ValueError):
        droop(rows, 1e-5, 5e-5)


def test_pc_after_p2e_in_both_orders():
    def clocks(p2e_fall, pc_rise):
        rows = []
        for k in range(400):
            time = k * 0.1e-9
            p2e = 1.8 if time < p2e_fall else 0.0
            pc = 0.0 if time < pc_rise else 1.8
            rows.append((time, p2e, pc))
        return rows

    assert pc_after_p2e(clocks(10e-9, 12e-9), 1.8) == pytest.approx(2e-9, abs=0.15e-9)
    assert pc_after_p2e(clocks(12e-9, 10e-9), 1.8) == pytest.approx(-2e-9, abs=0.15e-9)
    with pytest.raises(ValueError):
        pc_after_p2e(clocks(100e-9, 10e-9), 1.8)


def test_crossings_interpolate():
    rows = [(0.0, 0.0), (1.0, 1.8)]
    assert crossings(rows, 1, 0.9, rising=True) == [pytest.approx(0.5)]
    assert crossings(rows, 1, 0.9, rising=False) == []
