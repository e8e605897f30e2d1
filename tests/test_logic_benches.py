import pytest

from benches import logic_flow, logic_reset, logic_tb
from model.ideal import correct

PERIOD = 909.0
STREAMS = [[0] * 11, [1] + [0] * 10, [-1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1], [0, 0, 1, -1, 0, 0, 0, 0, 0, 0, 0]]


def good_trace(streams=STREAMS):
    """Output changes as the logic should give them for back-to-back conversions."""
    starts = [4086.0 + 11 * PERIOD * n for n in range(len(streams))]
    events = {}

    def at(time, **values):
        events.setdefault(round(time, 3), {}).update(values)

    for start, stream in zip(starts, streams):
        at(start + 9 * PERIOD, samp=1)
        at(start + 10 * PERIOD, samp=0)
        at(start + 11 * PERIOD, code=correct(stream))
        at(start + 12 * PERIOD, valid=1)
        at(start + 17 * PERIOD, valid=0)

    state = {"valid": 0, "samp": 0, "code": 0}
    changes = [(0.0, 0, 0, 0)]
    for time in sorted(events):
        state.update(events[time])
        changes.append((time, state["valid"], state["samp"], state["code"]))
    end = starts[-1] + 22 * PERIOD
    return logic_tb.Trace(PERIOD, starts, changes, end)


def trace_text(trace):
    lines = [f"period {trace.period:.3f}"]
    lines += [f"start {n} {start:.3f}" for n, start in enumerate(trace.starts)]
    lines += [f"change {time:.3f} {valid} {samp} {code}" for time, valid, samp, code in trace.changes]
    lines.append(f"end {len(trace.starts)} {trace.end:.3f}")
    return "\n".join(lines) + "\n"


def with_changes(trace, changes):
    return logic_tb.Trace(trace.period, trace.starts, sorted(changes), trace.end)


# Self-checking bench


def test_clean_trace_passes():
    trace = logic_tb.parse_trace(trace_text(good_trace()))
    assert len(trace.starts) == len(STREAMS)
    assert logic_tb.check(trace, STREAMS) == []


def test_valid_edges_known_answer():
    rising, falling = logic_tb.edges(good_trace().changes, 1)
    assert [time for time, _ in rising] == [4086.0 + 11 * PERIOD * n + 12 * PERIOD for n in (0, 1, 2, 3)]
    assert [time for time, _ in falling] == [4086.0 + 11 * PERIOD * n + 17 * PERIOD for n in (0, 1, 2, 3)]
    assert [code for _, code in rising] == [correct(stream) for stream in STREAMS]


def test_swapped_valid_level_fails():
    trace = good_trace()
    inverted = [(time, 1 - valid, samp, code) for time, valid, samp, code in trace.changes]
    assert logic_tb.check(with_changes(trace, inverted), STREAMS)


def test_code_off_by_factor_of_two_fails():
    trace = good_trace()
    doubled = [(time, valid, samp, 2 * code) for time, valid, samp, code in trace.changes]
    failures = logic_tb.check(with_changes(trace, doubled), STREAMS)
    assert any("code" in message for message in failures)


def test_wrong_sign_stream_fails():
    mirrored = [[-d for d in stream] for stream in STREAMS]
    assert logic_tb.check(good_trace(), mirrored)


def test_first_conversion_without_valid_fails():
    trace = good_trace()
    start = trace.starts[0]
    dropped = [(time, 0 if start + 12 * PERIOD <= time < start + 17 * PERIOD else valid, samp, code)
               for time, valid, samp, code in trace.changes]
    failures = logic_tb.check(with_changes(trace, dropped), STREAMS)
    assert any("conversion 0" in message for message in failures)


def test_valid_one_period_late_fails():
    trace = good_trace()
    late = [(time + PERIOD if valid_edge else time, valid, samp, code)
            for (time, valid, samp, code), valid_edge in zip(trace.changes, _valid_edge_flags(trace.changes))]
    assert logic_tb.check(with_changes(trace, late), STREAMS)


def _valid_edge_flags(changes):
    flags, level = [], 0
    for _, valid, _, _ in changes:
        flags.append(valid != level)
        level = valid
    return flags


def test_dout_change_while_valid_high_fails():
    trace = good_trace()
    rise = trace.starts[2] + 12 * PERIOD
    code = correct(STREAMS[2])
    changes = trace.changes + [(rise + 2 * PERIOD, 1, 0, code + 1), (rise + 3 * PERIOD, 1, 0, code)]
    failures = logic_tb.check(with_changes(trace, changes), STREAMS)
    assert any("DOUT" in message for message in failures)


def test_second_valid_pulse_fails():
    trace = good_trace()
    rise = trace.starts[1] + 18 * PERIOD
    code = correct(STREAMS[1])
    changes = trace.changes + [(rise, 1, 0, code), (rise + PERIOD, 0, 0, code)]
    assert logic_tb.check(with_changes(trace, changes), STREAMS)


def test_missing_conversion_fails():
    assert logic_tb.check(good_trace(), STREAMS + [[0] * 11])


def test_truncated_trace_is_refused():
    text = trace_text(good_trace())
    with pytest.raises(logic_tb.TraceError):
        logic_tb.parse_trace(text.replace(text.splitlines()[-1], ""))


@pytest.mark.parametrize("text", ["", "period 909\nend 0 1\n", "period 909\nstart 0 1.0\nchange 1.0 0 0 x\nend 1 2\n",
                                  "start 0 1.0\nchange 1.0 0 0 0\nend 1 2\n", "period 909\nstart 1 1.0\nend 1 2\n"])
def test_garbled_trace_is_refused(text):
    with pytest.raises(logic_tb.TraceError):
        logic_tb.parse_trace(text)


def test_stimulus_is_fixed_and_covers_the_range():
    streams = logic_tb.stimulus()
    assert streams == logic_tb.stimulus()
    codes = {correct(stream) for stream in streams}
    assert {0, 511, 512, 1023} <= codes
    assert len(streams) >= 300


# Reset test


def test_unknown_count_known_answer():
    text = "sample 445.000 000000000000\nsample 455.000 0x00000000z0\nsample 1354.000 XXXXXXXXXXXX\nend 2000.000\n"
    assert logic_reset.count_unknown(text) == (3, 14)


@pytest.mark.parametrize("text", ["", "sample 445.000 000000000000\n", "sample 445.000 0000\nend 1.0\n",
                                  "sample 445.000 00000000000q\nend 1.0\n"])
def test_bad_reset_trace_is_refused(text):
    with pytest.raises(logic_reset.TraceError):
        logic_reset.count_unknown(text)


# Flow reports

SLOW_LOG = """[INFO RCX-0045] Extract 357 nets
retime slow setup_slack_ns 398.8768
retime slow hold_slack_ns 0.8231
retime slow antenna_nets 0
"""
FAST_LOG = """retime fast setup_slack_ns 405.6291
retime fast hold_slack_ns -0.0420
retime fast antenna_nets 2
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 111.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = 3.
"""


def test_retime_known_answer():
    assert logic_flow.parse_retime(SLOW_LOG, "slow") == (398.8768, 0.8231, 0)


def test_worst_over_corners_keeps_sign():
    setup, hold, violations = logic_flow.summarise({"slow": SLOW_LOG, "fast": FAST_LOG}, ROUTE_LOG)
    assert setup == 398.8768
    assert hold == -0.042
    assert violations == 3 + 2


def test_route_count_is_the_last_iteration():
    assert logic_flow.route_violations(ROUTE_LOG) == 3


@pytest.mark.parametrize("text", ["", SLOW_LOG.replace("retime slow hold_slack_ns 0.8231\n", ""),
                                  SLOW_LOG.replace("0.8231", "nan?"), SLOW_LOG.replace("0.8231", "nan"), FAST_LOG])
def test_incomplete_retime_is_refused(text):
    with pytest.raises(logic_flow.ReportError):
        logic_flow.parse_retime(text, "slow")


def test_missing_corner_or_route_count_is_refused():
    with pytest.raises(logic_flow.ReportError):
        logic_flow.summarise({"slow": SLOW_LOG}, ROUTE_LOG)
    with pytest.raises(logic_flow.ReportError):
        logic_flow.summarise({"slow": SLOW_LOG, "fast": FAST_LOG}, "[INFO DRT-0199] done\n")


def test_samp_one_period_early_fails():
    trace = good_trace()
    early = [(time - PERIOD if samp_edge else time, valid, samp, code)
             for (time, valid, samp, code), samp_edge in zip(trace.changes, _samp_edge_flags(trace.changes))]
    failures = logic_tb.check(with_changes(trace, early), STREAMS)
    assert any("samp" in message for message in failures)


def _samp_edge_flags(changes):
    flags, level = [], 0
    for _, _, samp, _ in changes:
        flags.append(samp != level)
        level = samp
    return flags
