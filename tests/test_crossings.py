"""Crossings summary tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts")]

import crossings  # noqa: E402

STATUS = " M benches/boost.spice\n M benches/response.spice\n?? doc/new.md\n"


def result(uncommitted):
    return {"commit": "406f96e", "circuits": "e79ab79", "benches": "4811df8",
            "uncommitted": uncommitted, "seconds": 60}


def test_status_keeps_its_first_column(monkeypatch):
    def fake_run(command, **_):
        return subprocess.CompletedProcess(command, 0, stdout=STATUS, stderr="")

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    lines = crossings.git("status", "--porcelain").splitlines()
    print(f"status lines: {lines}")
    assert lines == [" M benches/boost.spice", " M benches/response.spice", "?? doc/new.md"]


def test_provenance_names_whole_paths():
    text = crossings.provenance([result([" M benches/boost.spice", "?? doc/new.md"])])
    print(text)
    assert "`benches/boost.spice`, `doc/new.md`." in text
    assert "`enches" not in text


def test_provenance_reads_records_that_lost_the_blank():
    old = result(["M benches/boost.spice", " M benches/response.spice"])
    new = result([" M benches/boost.spice"])
    text = crossings.provenance([old, new])
    print(text)
    assert text.endswith("changes in `benches/boost.spice`, `benches/response.spice`.")
