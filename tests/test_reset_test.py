"""Reset test output tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "reset_test.py"
sys.path[:0] = [str(ROOT / "scripts")]

from reset_test import read_figure  # noqa: E402

FINISHED = """reset_tb: end: 0 unknown output bits
reset_tb: 4130 samples, 2 calibrations finished
unknown_outputs = {count}
"""


def test_finished_run_gives_its_count():
    assert read_figure(FINISHED.format(count=0)) == 0
    assert read_figure(FINISHED.format(count=37)) == 37


def test_unfinished_run_fails():
    with pytest.raises(ValueError, match="did not reach its end"):
        read_figure("unknown_outputs = 0\n")
    with pytest.raises(ValueError, match="found 0"):
        read_figure("reset_tb: 4130 samples, 2 calibrations finished\n")


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="found 0"):
        read_figure(FINISHED.format(count="none"))
    with pytest.raises(ValueError, match="found 2"):
        read_figure(FINISHED.format(count=0) + "unknown_outputs = 0\n")


def test_clean_run_that_missed_a_calibration_fails():
    text = FINISHED.format(count=0).replace("2 calibrations", "1 calibrations")
    with pytest.raises(ValueError, match="only 1 of 2"):
        read_figure(text)
    assert read_figure(text.replace("unknown_outputs = 0", "unknown_outputs = 4")) == 4


def test_missing_rtl_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(tmp_path / "none.sv"),
                             "--build", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.sv is missing" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    environment = {**os.environ, "PATH": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--build", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "iverilog is not on PATH" in result.stderr
