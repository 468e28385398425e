# Electrical characteristics table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(build, name, text):
    folder = build / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(HEADER + text)


def test_minimum_typical_and_maximum(tmp_path):
    write(tmp_path, "micpreamp", "snr,fast_hot,60.43,dBA,schematic\nsnr,typical,61.2,dBA,schematic\n"
                                 "snr,slow_cold,61.51,dBA,schematic\n")
    write(tmp_path, "fe_core", "")
    lines = datasheet_table.table(tmp_path).splitlines()
    snr = next(line for line in lines if line.startswith("| SNR at 1 Pa, A-weighted"))
    assert "| at least 60 | 60.43 | 61.2 | 61.51 | dBA | transistors, fe_core extracted |" in snr
    stretch = next(line for line in lines if line.startswith("| SNR at 1 Pa, stretch"))
    assert stretch.endswith("not measured |")


def test_missing_run_fails(tmp_path):
    write(tmp_path, "micpreamp", "")
    with pytest.raises(datasheet_table.TableError, match="fe_core"):
        datasheet_table.table(tmp_path)


def test_model_records_name_the_model(tmp_path):
    write(tmp_path, "micpreamp", "sound_20khz,typical,2.24,dB,schematic\n"
                                 "snr,typical,61.2,dBA,schematic\n")
    write(tmp_path, "fe_core", "")
    lines = datasheet_table.table(tmp_path).splitlines()
    tone = next(line for line in lines if "10 Pa, 20 kHz tone" in line)
    assert tone.endswith("| dB | model fitted on transistors |")
    snr = next(line for line in lines if line.startswith("| SNR at 1 Pa, A-weighted"))
    assert snr.endswith("| transistors, fe_core extracted |")
