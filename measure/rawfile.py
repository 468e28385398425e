"""ngspice raw file reader"""

from __future__ import annotations

import logging
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

_HEADER_END = (b"Binary:", b"Values:")


class RawFileError(Exception):
    """A raw file is missing, truncated, garbled or lacks a vector."""


@dataclass
class Plot:
    """One plot of a raw file, with its vectors in file order."""

    path: Path
    name: str
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def axis(self) -> np.ndarray:
        return next(iter(self.vectors.values()))

    def names(self) -> list[str]:
        return list(self.vectors)

    def vector(self, name: str) -> np.ndarray:
        wanted = _candidates(name)
        for key, values in self.vectors.items():
            if key.lower() in wanted:
                return values
        raise RawFileError(
            f"{self.path}: plot '{self.name}' has no vector '{name}' "
            f"(it has {', '.join(self.names()[:12])}{', ...' if len(self.vectors) > 12 else ''})"
        )


def _candidates(name: str) -> set[str]:
    # Accept v(node) and node for the same voltage, since ngspice writes either form
    lowered = name.strip().lower()
    found = {lowered}
    if lowered.startswith("v(") and lowered.endswith(")"):
        found.add(lowered[2:-1])
    else:
        found.add(f"v({lowered})")
    return found


def _unique_names(names: list[str]) -> list[str]:
    seen: dict[str, int] = {}
    unique = []
    for name in names:
        count = seen.get(name, 0) + 1
        seen[name] = count
        unique.append(name if count == 1 else f"{name}#{count}")
    return unique


def _dedupe_traces(path: Path, plot) -> None:
    # Rename repeated vector names in place before any data is read.
    # PSP noise plots repeat names (two "_flicker" vectors per device), and
    # spicelib then fails on binary files and merges columns on ascii files.
    try:
        infos = plot._trace_info
        names = [info.name for info in infos]
    except AttributeError as error:
        raise RawFileError(f"{path}: unsupported spicelib version ({error})") from error

    unique = _unique_names(names)
    if unique == names:
        return
    for info, name in zip(infos, unique):
        info.name = name
    plot._raw_params["Variables"] = unique


def _check_ascii_tail(path: Path) -> None:
    # Reject an ascii file cut inside its last number, which would still parse
    with path.open("rb") as handle:
        handle.seek(0, 2)
        if handle.tell() == 0:
            return
        handle.seek(-1, 2)
        if handle.read(1) not in (b"\n", b"\r"):
            raise RawFileError(f"{path}: raw file is truncated (no line end after the last value)")


def read_plots(path: str | Path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    # Check the header before spicelib sees the file
    with path.open("rb") as handle:
        head = handle.read(1 << 20)
    if not head.startswith(b"Title:") or not any(marker in head for marker in _HEADER_END):
        raise RawFileError(f"{path}: not an ngspice raw file, or its header is truncated")
    if b"Values:" in head and b"Binary:" not in head:
        _check_ascii_tail(path)

    # Parse the header and data
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        raw = _open_raw(path)
        plots = []
        for plot in raw.plots:
            names = plot.get_trace_names()
            if plot.raw_type == "binary:":
                plot.read_trace_data(names)
            vectors = {name: np.asarray(plot.get_wave(name)) for name in names}
            plots.append(Plot(path=path, name=plot.get_plot_name(), vectors=vectors))
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: cannot read raw file ({type(error).__name__}: {error})") from error

    # Check what was read
    if not plots:
        raise RawFileError(f"{path}: raw file holds no complete plot")
    for plot in plots:
        for name, values in plot.vectors.items():
            if values.size == 0:
                raise RawFileError(f"{path}: vector '{name}' is empty")
            if not np.all(np.isfinite(values)):
                raise RawFileError(f"{path}: vector '{name}' holds values that are not finite")
    return plots


def _open_raw(path: Path) -> RawRead:
    raw = RawRead(str(path), traces_to_read=None, dialect="ngspice")
    for plot in raw.plots:
        _dedupe_traces(path, plot)
    return raw


def read_plot(path: str | Path, kind: str | None = None) -> Plot:
    """Read the first plot whose name contains kind (any case), or the first plot."""
    plots = read_plots(path)
    if kind is None:
        return plots[0]
    for plot in plots:
        if kind.lower() in plot.name.lower():
            return plot
    found = ", ".join(f"'{plot.name}'" for plot in plots)
    raise RawFileError(f"{path}: no plot named like '{kind}' (found {found})")
