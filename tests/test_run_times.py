import os

import pytest

from tools.run_times import corner_of, runs, table


def make_run(folder, bench, case, start, end):
    case_folder = folder / "spec" / bench / case
    case_folder.mkdir(parents=True)
    command, log = case_folder / "run.log.cmd", case_folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_each_run_timed_and_summed(tmp_path):
    make_run(tmp_path, "conv", "tt_vin_0.15", 1000, 1100)
    make_run(tmp_path, "conv", "tt_vin_-0.45", 1000, 1040)
    make_run(tmp_path, "clkgen", "ss_cold", 2000, 2012)
    rows, total = table(runs(tmp_path))
    assert total == pytest.approx(152)
    spread = {bench: corners for _, bench, corners in rows}
    assert spread["conv"]["tt"] == (2, pytest.approx(40), pytest.approx(100))
    assert spread["clkgen"]["ss_cold"] == (1, pytest.approx(12), pytest.approx(12))


def test_corner_names():
    assert corner_of("ss_cold") == "ss_cold"
    assert corner_of("ss_cold_vin_0.122") == "ss_cold"
    assert corner_of("ff_hot_seed_2") == "ff_hot"
    assert corner_of("tt") == "tt"


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "conv", "tt", 1000, 1100)
    (tmp_path / "spec" / "conv" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        runs(tmp_path)
