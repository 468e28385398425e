"""Logic bench set-up tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path[:0] = [str(ROOT / "scripts")]

from logic_bench import BenchError, set_params  # noqa: E402

DECK = """Title
.param gain_scale=1.0 cpar=1.0
.param release=10u stop=0.7m
Vrst rst_n 0 pwl(0 0 {release} 0)
"""


def test_case_values_replace_the_defaults():
    text = set_params(DECK, {"gain_scale": 0.4375, "stop": 7.25e-4})
    assert ".param gain_scale=0.4375 cpar=1.0" in text
    assert ".param release=10u stop=0.000725" in text
    assert "pwl(0 0 {release} 0)" in text


def test_unknown_or_repeated_parameter_fails():
    with pytest.raises(BenchError, match="pulse_at"):
        set_params(DECK, {"pulse_at": 0})
    with pytest.raises(BenchError, match="cpar"):
        set_params(DECK + ".param cpar=1.3\n", {"cpar": 1.0})


def test_missing_library_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--library", str(tmp_path / "none.so"),
                             "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.so is missing" in result.stderr
    assert "failures" not in result.stdout
