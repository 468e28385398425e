# Datasheet plots

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
gain_calibrated,typical cpar=1.3,-0.02,dB,schematic
gain_calibrated,typical cpar=0.7,-0.05,dB,schematic
gain_calibrated,slow_cold cpar=0.7,-0.10,dB,schematic
gain_calibrated,fast_hot cpar=0.7,-0.25,dB,schematic
"""


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return plots.read_values(folder)


def test_curves_sorted_by_condition(tmp_path):
    points = plots.curves(write_values(tmp_path, VALUES), ("gain_calibrated",), "cpar")
    assert points["typical"] == [(0.7, 1.3), (-0.05, -0.02)]
    assert points["fast_hot"] == [(0.7,), (-0.25,)]


def test_missing_corner_fails(tmp_path):
    values = write_values(tmp_path, "\n".join(VALUES.splitlines()[:3]) + "\n")
    with pytest.raises(plots.PlotError, match="slow_cold, fast_hot"):
        plots.curves(values, ("gain_calibrated",), "cpar")


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), "--run", str(tmp_path),
                             "--out", str(tmp_path / "plots")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "plots:" in result.stderr
    assert not (tmp_path / "plots").exists() or not any((tmp_path / "plots").iterdir())


def test_absent_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), "--run",
                             str(tmp_path / "absent"), "--out", str(tmp_path / "plots")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent is missing" in result.stderr
    assert "Traceback" not in result.stderr
