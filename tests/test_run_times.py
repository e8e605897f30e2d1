import os

import pytest

from tools.run_times import corner_of, runs, table


def make_run(folder, bench, case, start, end, log_name="run.log"):
    case_folder = folder / "spec" / bench / case
    case_folder.mkdir(parents=True)
    command, log = case_folder / f"{log_name}.cmd", case_folder / log_name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_each_run_timed_and_summed(tmp_path):
    make_run(tmp_path, "conv", "tt_vin_0.15", 1000, 1100)
    make_run(tmp_path, "conv", "tt_vin_-0.45", 1000, 1040)
    make_run(tmp_path, "clkgen", "ss_cold", 2000, 2012)
    make_run(tmp_path, "over_range", "ff_hot", 3000, 3500, log_name="command.log")
    rows, total = table(runs(tmp_path))
    assert total == pytest.approx(652)
    spread = {bench: corners for _, bench, corners in rows}
    assert spread["conv"]["tt"] == (2, pytest.approx(40), pytest.approx(100))
    assert spread["clkgen"]["ss_cold"] == (1, pytest.approx(12), pytest.approx(12))
    assert spread["over_range"]["ff_hot"] == (1, pytest.approx(500), pytest.approx(500))


def test_corner_names():
    assert corner_of("ss_cold") == "ss_cold"
    assert corner_of("ss_cold_vin_0.122") == "ss_cold"
    assert corner_of("ff_hot_seed_2") == "ff_hot"
    assert corner_of("tt") == "tt"
    assert corner_of("ss_cold_1v7_low") == "ss_cold_1v7_low"
    assert corner_of("tt_hot_1v7") == "tt_hot_1v7"
    assert corner_of("tt_sample_12") == "tt"


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "conv", "tt", 1000, 1100)
    (tmp_path / "spec" / "conv" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        runs(tmp_path)


def test_command_without_log_fails(tmp_path):
    make_run(tmp_path, "conv", "tt", 1000, 1100, log_name="command.log")
    (tmp_path / "spec" / "conv" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError):
        runs(tmp_path)


def test_fault_wrapper_not_counted_twice(tmp_path):
    fault = tmp_path / "faults" / "shield_gap"
    make_run(fault / "run", "mdac_coupling", "tt", 1000, 1100)
    (fault / "run.log.cmd").write_text("signoff\n")
    (fault / "run.log").write_text("done\n")
    os.utime(fault / "run.log.cmd", (900, 900))
    os.utime(fault / "run.log", (1200, 1200))
    rows, total = table(runs(tmp_path))
    assert total == pytest.approx(100)
    assert [bench for _, bench, _ in rows] == ["mdac_coupling"]
