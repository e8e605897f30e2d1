from benches.conv import CONVERSION, FIRST_SAMPLE, schedule, sequence_periods
from benches.decision_window import SEQUENCE, tag

PERIOD = 909e-9


def test_tags_are_distinct():
    assert [tag(vin) for vin in SEQUENCE] == ["m128", "m122", "p122", "p128"]


def test_each_input_is_in_place_for_its_own_sample():
    steps = schedule(SEQUENCE, PERIOD)
    for k, vin in enumerate(SEQUENCE):
        sample_end = (FIRST_SAMPLE + k * CONVERSION) * PERIOD
        level = [value for time, value in steps if time <= sample_end - PERIOD / 2][-1]
        assert level == vin
    assert sequence_periods(len(SEQUENCE)) == 51
