import pytest

from benches.conv_offset import falls, pass_residues, printed, read_probes, value_at

VDD = 1.8
PERIOD = 1e-6


def stage_rows(residues_mv, step=1e-9, stop=8e-6):
    """p1 high in the first half of each period, held high until 2.7 us, and the residue stepping to
    residues_mv[k] at the start of period k and ramping by 1 mV/us (so the read time matters)."""
    rows, time = [], 0.0
    while time <= stop:
        k = int(time / PERIOD)
        p1 = VDD if (time % PERIOD) < PERIOD / 2 else 0.0
        held = VDD if time < 2.7e-6 else 0.0
        residue = (residues_mv[min(k, len(residues_mv) - 1)] + 1e6 * (time % PERIOD)) / 1000
        rows.append((time, 0.9 + residue / 2, 0.9 - residue / 2, p1, held))
        time += step
    return rows


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))


def test_first_residue_is_the_p1_after_the_select_falls():
    # held falls at 2.7 us; the next p1 is period 3 and ends at 3.5 us; read at 3.495 us
    rows = stage_rows([9.0, 9.0, 7.0, -0.25, 4.0, 8.0])
    (residue, read), (second, _) = pass_residues(rows, VDD, released=0.0, passes=2)
    assert read == pytest.approx(3.495e-6, abs=2e-9)
    assert residue * 1000 == pytest.approx(-0.25 + 0.495, abs=2e-3)
    assert second * 1000 == pytest.approx(4.0 + 0.495, abs=2e-3)


def test_too_few_passes_fail():
    rows = stage_rows([0.0, 0.0, 0.0, 0.1, 0.2, 0.4])
    with pytest.raises(ValueError):
        pass_residues(rows, VDD, released=0.0, passes=10)


def test_select_fall_before_release_is_ignored():
    # released after the select fell: no fall is left to read from
    rows = stage_rows([0.0, 0.0, 0.0, 0.1, 0.2, 0.4])
    with pytest.raises(ValueError):
        pass_residues(rows, VDD, released=3.0e-6, passes=1)


def test_residue_sign_follows_resp_minus_resn():
    rows = [(t, n, p, p1, held) for t, p, n, p1, held in stage_rows([0.0, 0.0, 0.0, 0.3, 0.0])]
    [(residue, _)] = pass_residues(rows, VDD, released=0.0, passes=1)
    assert residue * 1000 == pytest.approx(-(0.3 + 0.495), abs=2e-3)


def test_no_select_fall_fails():
    rows = [(t, p, n, p1, VDD) for t, p, n, p1, _ in stage_rows([0.1] * 8)]
    with pytest.raises(ValueError):
        pass_residues(rows, VDD, released=0.0, passes=1)


def test_falls_are_interpolated_and_rises_ignored():
    rows = [(0.0, 1.8), (1.0, 0.0), (2.0, 1.8), (3.0, 1.2), (4.0, 0.6)]
    assert falls(rows, 1, 0.9, after=0.0) == pytest.approx([0.5, 3.5])
    assert falls(rows, 1, 0.9, after=1.0) == pytest.approx([3.5])


def test_value_at_interpolates_and_refuses_outside():
    rows = [(0.0, 1.0), (2.0, 3.0)]
    assert value_at(rows, 1, 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        value_at(rows, 1, 2.5)


def test_probe_table_round_trip(tmp_path):
    rows = stage_rows([0.0, 0.0, 0.0, 0.5], step=50e-9, stop=4e-6)
    write_table(tmp_path / "probes.txt", rows)
    read = read_probes(tmp_path / "probes.txt")
    assert len(read) == len(rows)
    assert read[5] == pytest.approx(rows[5])


def test_table_of_other_columns_fails_as_probes(tmp_path):
    # garbled and empty tables are refused by read_table (tests/test_conv.py); here the column count
    (tmp_path / "outputs.txt").write_text(" ".join(["0"] * 22) + "\n")
    with pytest.raises(ValueError):
        read_probes(tmp_path / "outputs.txt")


def test_printed_reads_one_line_and_fails_on_none_or_two():
    assert printed("a = 1\nvos_mv = -0.125\n", "vos_mv") == -0.125
    with pytest.raises(ValueError):
        printed("vos_pass_mv = 0.1\n", "vos_mv")
    with pytest.raises(ValueError):
        printed("vos_mv = 0.1\nvos_mv = 0.2\n", "vos_mv")
    with pytest.raises(ValueError):
        printed("vos_mv = nonsense\n", "vos_mv")
