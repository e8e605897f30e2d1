import pytest

from benches.power_code import code_error
from model.ideal import loop_code

LOG = """supply_start_ua = 12.5
supply_ramp_v = 0.09
valid_us = 17.28
vin_v = 1.500000e-01
first_code = 6.650000e+02
power_mw = 0.25
"""


def test_first_code_known_answer():
    assert code_error(LOG) == (0.15, 665, loop_code(0.15), abs(665 - loop_code(0.15)))


def test_ideal_code_follows_the_deck_input():
    log = LOG.replace("vin_v = 1.500000e-01", "vin_v = -3.500000e-01")
    vin, code, ideal, error = code_error(log)
    assert vin == -0.35 and ideal == loop_code(-0.35)
    assert error == abs(665 - loop_code(-0.35))


@pytest.mark.parametrize("log", ["", LOG.replace("first_code = 6.650000e+02\n", ""),
                                 LOG.replace("vin_v = 1.500000e-01\n", ""),
                                 LOG.replace("6.650000e+02", "nonsense"), LOG.replace("6.650000e+02", "665.5"),
                                 LOG + "first_code = 12\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        code_error(log)

