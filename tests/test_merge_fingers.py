"""Finger merging tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(tmp_path, extracted=CASES / "merge_fingers_extracted.spice"):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(extracted),
                             str(CASES / "merge_fingers_schematic.spice"), str(target)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result, target


def instance(target, name):
    for line in target.read_text().splitlines():
        if line.split()[:1] == [name]:
            fields = line.split()
            return fields[1:6], dict(field.split("=") for field in fields[6:])
    raise AssertionError(f"{name} is not in {target}")


def test_fingers_add_up_and_take_the_schematic_name(tmp_path):
    result, target = merge(tmp_path)
    assert result.returncode == 0
    nets, params = instance(target, "XMsf")
    assert nets == ["sub", "mm", "vss", "sub", "sg13_hv_pmos"]
    assert float(params["w"].rstrip("u")) == pytest.approx(60)
    assert params["ng"] == "3"
    assert "m" not in params

    # The turned finger adds its source junction to the drain side
    assert float(params["ad"].rstrip("p")) == pytest.approx(3.8 + 3.8 + 3.8)
    assert float(params["as"].rstrip("p")) == pytest.approx(4.2 + 5.0 + 4.2)
    assert float(params["pd"].rstrip("u")) == pytest.approx(3 * 20.38)
    assert float(params["ps"].rstrip("u")) == pytest.approx(22.4 + 25 + 22.4)


def test_other_devices_stay_apart(tmp_path):
    result, target = merge(tmp_path)
    assert result.returncode == 0
    text = target.read_text()
    assert "Cw0 mm sub 1.5e-15" in text
    assert instance(target, "X3")[1]["w"] == "20u"
    assert instance(target, "XMsrc")[1]["l"] == "4u"
    assert "merged into 3" in result.stdout


def test_multiplier_is_refused(tmp_path):
    case = tmp_path / "with_m.spice"
    case.write_text((CASES / "merge_fingers_extracted.spice").read_text()
                    .replace("l=4u pre_layout=0", "l=4u pre_layout=0 m=2"))
    result, _ = merge(tmp_path, case)
    assert result.returncode != 0
    assert "carries m" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, target = merge(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not target.exists()
