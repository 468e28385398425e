"""Raw file writer and deck runner for the measurement tests"""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
ROOT = CASES.parents[1]


def run_figures(module: str, *arguments) -> tuple[subprocess.CompletedProcess, dict[str, float]]:
    """Run a measurement command and read its name = number lines."""
    command = [sys.executable, "-m", module, *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def write_raw(path: Path, plotname: str, vectors: dict[str, tuple[str, np.ndarray]],
              binary: bool = True) -> Path:
    """Write one real-valued plot in ngspice's raw format."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name][1], dtype="<f8") for name in names])
    lines = [
        "Title: synthetic case",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{vectors[name][0]}" for index, name in enumerate(names)]

    # Write the header, then the points
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            handle.write(data.astype("<f8").tobytes())
        else:
            handle.write(b"Values:\n")
            for point, row in enumerate(data):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
            handle.write(b"\n")
    return path


def run_deck(name: str, folder: Path, replace: dict[str, str] | None = None) -> Path:
    """Copy a deck from the cases folder, edit its parameters and run ngspice there."""
    text = (CASES / name).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise AssertionError(f"{name} has no line '{old}' to replace")
        text = text.replace(old, new)
    deck = folder / name
    deck.write_text(text)

    # Run in the case folder only, one thread
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on PATH, so the case cannot run")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed on {name}:\n{result.stdout}\n{result.stderr}")
    return folder
