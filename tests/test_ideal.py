import math

import pytest

from model.ideal import LSB, correct, decisions, ideal_code, loop_code


def test_code_either_side_of_zero():
    assert ideal_code(-0.05e-3) == 511
    assert ideal_code(+0.05e-3) == 512


def test_code_scale_and_sign():
    # 0.2 V is 204.8 LSB above mid-scale; a factor of 2 or a swapped sign gives 921 or 307
    assert ideal_code(0.2) == 716
    assert ideal_code(-0.2) == 307


def test_code_clips():
    assert ideal_code(0.6) == 1023
    assert ideal_code(-0.6) == 0


def test_decisions_near_thresholds():
    assert decisions(0.126)[0] == 1
    assert decisions(0.124)[0] == 0
    assert decisions(-0.126)[0] == -1


def test_shift_add_weights():
    assert correct([1] + [0] * 10) == (1024 + 2048) // 4
    assert correct([0] * 10 + [1]) == (1 + 2048) // 4
    assert correct([0] * 10 + [-1]) == (-1 + 2048) // 4


def test_loop_against_ideal_transfer():
    # the loop drops the last residue, so it may sit 1 LSB above the floor
    for step in range(-490, 491, 7):
        vin = step * 1e-3 + 0.3 * LSB
        assert 0 <= loop_code(vin) - ideal_code(vin) <= 1


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        ideal_code(bad)
    with pytest.raises(ValueError):
        decisions(bad)


def test_wrong_decisions_fail():
    with pytest.raises(ValueError):
        correct([0] * 10)
    with pytest.raises(ValueError):
        correct([2] + [0] * 10)
