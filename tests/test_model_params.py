import math

import pytest

from benches.model_params import (DeckError, exponential_start_delay, gain_table, half_gain_swing,
                                  input_referred, noise_part, noise_parts, ota_devices, ratio_parameters,
                                  read_figures, read_raw, settling_parameters, sha_gains, slew_rate_from,
                                  thresholds_from)


# printed figures

def test_echo_and_meas_lines_are_read():
    text = "gain_p = 1.99912\nsupply_start        =  -1.385274e-04\nNote: done\n"
    assert read_figures(text, ["gain_p", "supply_start"]) == {"gain_p": 1.99912, "supply_start": -1.385274e-04}


def test_missing_line_raises():
    with pytest.raises(DeckError):
        read_figures("gain_p = 2\n", ["gain_p", "gain_n"])


def test_unparsable_or_nan_raises():
    with pytest.raises(DeckError):
        read_figures("tau_ns = $&tau\n", ["tau_ns"])
    with pytest.raises(DeckError):
        read_figures("tau_ns = nan\n", ["tau_ns"])


def test_two_different_values_raise():
    with pytest.raises(DeckError):
        read_figures("offset_mv = 0.1\noffset_mv = 0.2\n", ["offset_mv"])


def test_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                    "Variables:\n\t0\tv(inoise_total)\tvoltage\n\t1\tonoise_total\tvoltage\n"
                    "Values:\n 0\t2.5e-04\n\t1.5e-04\n")
    assert read_raw(path) == {"inoise_total": 2.5e-04, "onoise_total": 1.5e-04}
    with pytest.raises(DeckError):
        read_raw(path, "Noise Spectral Density Curves")
    path.write_text(path.read_text() + "\t3e-04\n")
    with pytest.raises(DeckError):
        read_raw(path)


# capacitor ratios

def test_known_capacitances_give_known_gains():
    c = {"csamp_p": 510.0, "csamp_n": 490.0, "cfb_p": 250.0, "cfb_n": 250.0,
         "cdac_p": 255.0, "cdac_n": 245.0, "csum_p": 700.0, "csum_n": 700.0}
    found = ratio_parameters(c)
    assert found["charge_gain"] == pytest.approx(2.0)
    assert found["reference_gain"] == pytest.approx(1.0)
    assert found["feedback_factor"] == pytest.approx(250 / 700)


def test_short_feedback_capacitor_doubles_the_gain():
    c = {"csamp_p": 750.0, "csamp_n": 750.0, "cfb_p": 125.0, "cfb_n": 125.0,
         "cdac_p": 500.0, "cdac_n": 500.0, "csum_p": 700.0, "csum_n": 700.0}
    assert ratio_parameters(c)["charge_gain"] == pytest.approx(6.0)


# amplifier gain

def test_gain_table_in_volts_per_volt():
    figures = {"gain_db_m050": 60.0, "gain_db_m025": 74.0, "gain_db_0": 80.0, "gain_db_p025": 74.0,
               "gain_db_p050": 40.0}
    table = gain_table(figures)
    assert [level for level, _ in table] == [-0.5, -0.25, 0.0, 0.25, 0.5]
    assert dict(table)[0.0] == pytest.approx(1e4)
    assert dict(table)[0.5] == pytest.approx(100.0)


def test_half_gain_swing_interpolates_in_db():
    # 80 dB at 0 and 0.25 V, 68 dB at 0.5 V: 6.02 dB down half way in dB, at 0.375 V
    table = ((-0.5, 10 ** (68 / 20)), (-0.25, 1e4), (0.0, 1e4), (0.25, 1e4), (0.5, 10 ** (68 / 20)))
    assert half_gain_swing(table) == pytest.approx(0.25 + 0.25 * 20 * math.log10(2) / 12)


def test_half_gain_swing_is_none_when_the_gain_holds():
    assert half_gain_swing(((-0.5, 9e3), (0.0, 1e4), (0.5, 8e3))) is None


# settling

def tail(step, rate, tau, t):
    """Error of a slewing-then-one-pole step at time t."""
    linear = min(step, rate * tau)
    slewing = (step - linear) / rate
    return step - rate * t if t < slewing else linear * math.exp(-(t - slewing) / tau)


def test_exponential_gives_its_tau_and_no_slewing():
    tau = 37e-9
    errors = [0.5 * math.exp(-t / tau) for t in (0.0, 150e-9, 250e-9)]
    found_tau, delay = exponential_start_delay(*errors, 150e-9, 250e-9)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    assert delay == pytest.approx(0.0, abs=1e-15)
    assert slew_rate_from(0.5, found_tau, delay) == pytest.approx(0.5 / tau)


def test_slewing_step_gives_its_rate_and_tau():
    step, rate, tau = 0.5, 5e6, 30e-9  # 5 V/us, so it slews for 70 ns
    errors = [tail(step, rate, tau, t) for t in (0.0, 150e-9, 250e-9)]
    found_tau, delay = exponential_start_delay(*errors, 150e-9, 250e-9)
    assert found_tau == pytest.approx(tau, rel=1e-9)
    # the settling bench's slewing time: how late the fitted exponential starts
    slewing = (step - rate * tau) / rate
    assert delay == pytest.approx(slewing - tau * math.log(step / (rate * tau)), rel=1e-9)
    assert slew_rate_from(step, found_tau, delay) == pytest.approx(rate, rel=1e-6)


def test_settling_parameters_from_a_case():
    step, rate, tau = -0.5, 5e6, 30e-9
    case = {"vend": step, "amplify_ns": 446.0}
    for name, t in (("vstart", 0.0), ("v150", 150e-9), ("v250", 250e-9), ("v350", 350e-9)):
        case[name] = step - math.copysign(tail(abs(step), rate, tau, t), step)
    found = settling_parameters(case)
    assert found["tau"] == pytest.approx(tau, rel=1e-9)
    assert found["slew_rate"] == pytest.approx(rate, rel=1e-6)
    assert found["amplify_time"] == pytest.approx(446e-9)
    assert found["step"] == pytest.approx(0.5)


def test_overshoot_counts_as_no_slewing():
    tau = 35e-9
    case = {"vstart": 1.5e-3, "vend": 0.1, "amplify_ns": 440.0, "v350": 0.1}
    for name, t in (("v150", 150e-9), ("v250", 250e-9)):
        case[name] = 0.1 + 6e-4 * math.exp(-(t - 150e-9) / tau)
    found = settling_parameters(case)
    assert found["tau"] == pytest.approx(tau, rel=1e-9)
    assert found["delay"] == 0.0
    assert found["slew_rate"] == math.inf
    assert found["slew_rate_bound"] == pytest.approx(found["step"] / tau)


def test_ringing_tail_raises():
    case = {"vstart": 0.0, "vend": 0.5, "v150": 0.501, "v250": 0.4995, "v350": 0.5, "amplify_ns": 440.0}
    with pytest.raises(ValueError):
        settling_parameters(case)


def test_rising_error_raises():
    with pytest.raises(ValueError):
        exponential_start_delay(0.5, 1e-3, 2e-3, 150e-9, 250e-9)


# SHA gain and thresholds

def test_sha_gains_from_held_outputs():
    plus = {"xp_held": 0.9 + 0.125 * 0.999 + 1e-3, "xn_held": 0.9 - 0.125 * 0.997 + 1e-3}
    minus = {"xp_held": 0.9 - 0.125 * 0.999 + 1e-3, "xn_held": 0.9 + 0.125 * 0.997 + 1e-3}
    gain_p, gain_n, gain = sha_gains(0.25, plus, minus)
    assert gain_p == pytest.approx(0.999)
    assert gain_n == pytest.approx(0.997)
    assert gain == pytest.approx(0.998)


def test_thresholds_move_with_each_offset():
    high, low = thresholds_from(124.9, 1.5, -2.0)
    assert high == pytest.approx(0.1264)
    assert low == pytest.approx(-0.1269)


def test_offset_at_the_search_edge_raises():
    with pytest.raises(DeckError):
        thresholds_from(125.0, 7.99, 0.0)


# noise

def test_noise_parts_by_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mdac_core inp inn smp\nX1 xota_fold_p smp xota_tail vss sky130_fd_pr__nfet_01v8 w=10\n"
                       "X2 inp p2\n+ csp vss sky130_fd_pr__nfet_01v8 w=2\n.ends\n")
    amplifier = ota_devices(netlist)
    assert amplifier == {"x1"}
    assert noise_part("m.xmdac.x1.msky130_fd_pr__nfet_01v8", amplifier) == "ota"
    assert noise_part("m.xmdac.x2.msky130_fd_pr__nfet_01v8", amplifier) == "kt_c"
    assert noise_part("m.xmdac.xota.xm1.msky130_fd_pr__nfet_01v8", amplifier) == "ota"
    assert noise_part("m.xamp.x3.msky130_fd_pr__pfet_01v8", amplifier) == "ota"
    assert noise_part("m.xnet.xminp.msky130_fd_pr__nfet_01v8", amplifier) == "kt_c"
    assert noise_part("rinp", amplifier) == "kt_c"
    assert noise_part("r.xbias.xr1.rbody", amplifier) == "ota"
    assert noise_part("m.xhigh.xm1.msky130_fd_pr__nfet_01v8", amplifier) == "other"

    # device totals with their generators beside them, which must not be counted twice
    values = {"onoise_total": 5e-5, "inoise_total": 1.0,
              "onoise_total.m.xmdac.x1.msky130_fd_pr__nfet_01v8": 3e-5,
              "onoise_total.m.xmdac.x1.msky130_fd_pr__nfet_01v8.id": 2.9e-5,
              "onoise_total.m.xmdac.x1.msky130_fd_pr__nfet_01v8.1overf": 0.76e-5,
              "onoise_total_rinp": 4e-5, "onoise_total_rinp_thermal": 4e-5, "onoise_total_rinp_1overf": 0.0}
    parts = noise_parts(values, amplifier)
    assert parts["ota"] == pytest.approx(3e-5)
    assert parts["kt_c"] == pytest.approx(4e-5)
    assert parts["total"] == pytest.approx(5e-5)
    values["onoise_total"] = 7e-5
    with pytest.raises(DeckError):
        noise_parts(values, amplifier)


def test_input_referred_noise_falls_with_each_pass():
    assert input_referred(100e-6, 0.0, 2.0) == pytest.approx(100e-6)
    # the later passes add 1/4 + 1/16 + ... of their power, just under a third
    later = sum(4.0**-k for k in range(1, 11))
    assert input_referred(0.0, 150e-6, 2.0) == pytest.approx(150e-6 * math.sqrt(later))
