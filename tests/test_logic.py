import re
import shutil
import subprocess

import pytest

from model.ideal import correct, decisions

SOURCES = ["rtl/badc_seq.sv", "rtl/badc_correct.sv", "rtl/badc_logic.sv", "tb/logic_vectors_tb.sv"]
INPUTS = [-0.45, -0.2, -0.05e-3, 0.05e-3, 0.1249, 0.3751, 0.45]


def run_logic(tmp_path, streams):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(" ".join(map(str, stream)) + "\n" for stream in streams))
    subprocess.run(["iverilog", "-g2012", "-o", tmp_path / "sim", *SOURCES], check=True)
    done = subprocess.run(["vvp", "-n", tmp_path / "sim", f"+vectors={vectors}"], capture_output=True, text=True, check=True)
    # DOUT held from one period before each VALID rising edge until VALID falls
    assert re.search(r"(?m)^unstable = 0$", done.stdout), done.stdout
    return [int(value) for value in re.findall(r"(?m)^code = (\d+)$", done.stdout)]


def test_codes_match_shift_add(tmp_path):
    streams = [decisions(vin) for vin in INPUTS]
    # the first conversion after reset is flagged like the others
    assert run_logic(tmp_path, streams) == [correct(stream) for stream in streams]


def test_carry_and_extremes(tmp_path):
    streams = [[1] * 11, [-1] * 11, [0] * 11, [1] + [-1] * 10, [-1] + [1] * 10]
    assert run_logic(tmp_path, streams) == [correct(stream) for stream in streams]
