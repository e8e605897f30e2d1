from pathlib import Path

import pytest

from benches.conv import code_error, deck, read_outputs, valid_codes
from model.ideal import loop_code

PERIOD = 909e-9


def rows_with(code_before, code_after, valid_edges, stop=20e-6, step=10e-9):
    """valid_edges: (time, level) changes of VALID; DOUT switches to code_after at 5 us."""
    rows, valid = [], 0.0
    edges = sorted(valid_edges)
    time = 0.0
    while time <= stop:
        for edge, level in edges:
            if abs(time - edge) < step / 2:
                valid = level
        code = code_after if time >= 5e-6 else code_before
        rows.append((time, valid, *[1.8 * ((code >> k) & 1) for k in range(10)]))
        time += step
    return rows


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n" for row in rows))


def test_code_read_after_valid_rising():
    rows = rows_with(3, 600, [(6e-6, 1.8), (10e-6, 0.0)])
    rise, code = valid_codes(rows, 1.8, PERIOD)[0]
    assert rise == pytest.approx(6e-6, abs=20e-9)
    assert code == 600


def test_falling_edge_alone_is_no_valid():
    rows = rows_with(3, 600, [(0.0, 1.8), (6e-6, 0.0)])
    with pytest.raises(ValueError):
        valid_codes(rows, 1.8, PERIOD)[0]


def test_bit_order():
    rows = rows_with(0, 1, [(6e-6, 1.8)])
    assert valid_codes(rows, 1.8, PERIOD)[0][1] == 1
    rows = rows_with(0, 512, [(6e-6, 1.8)])
    assert valid_codes(rows, 1.8, PERIOD)[0][1] == 512


def test_run_ending_at_valid_fails():
    rows = rows_with(3, 600, [(19.9e-6, 1.8)])
    with pytest.raises(ValueError):
        valid_codes(rows, 1.8, PERIOD)[0]


def test_error_is_a_magnitude_in_both_orders():
    ideal = loop_code(0.15)
    assert ideal == 665
    assert code_error(ideal + 2, 0.15) == 2
    assert code_error(ideal - 2, 0.15) == 2
    assert code_error(ideal, 0.15) == 0


def test_table_round_trip(tmp_path):
    rows = rows_with(3, 777, [(6e-6, 1.8)])
    write_table(tmp_path / "outputs.txt", rows)
    assert valid_codes(read_outputs(tmp_path / "outputs.txt"), 1.8, PERIOD)[0][1] == 777


def test_garbled_and_empty_tables_fail(tmp_path):
    (tmp_path / "short.txt").write_text("0 1 0 1\n")
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "short.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "empty.txt")
    (tmp_path / "text.txt").write_text("time valid\n" * 3)
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "text.txt")


def test_deck_ends_after_the_first_code_with_a_longer_step():
    text = deck(0.15, "header.spice", "cells.spice", Path("/root"), PERIOD)
    assert f"tran 2n {18 * PERIOD:.6e} 0 1e-08" in text
    # the tolerance comes from the configuration, never from the deck
    assert "reltol" not in text and "abstol" not in text
    assert "pwl(0 0 {0.5*period} 0 {0.5*period + tedge} {vdd})" in text
