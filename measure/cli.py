"""Command-line plumbing shared by the measurements"""

from __future__ import annotations

import sys
from typing import Callable


class MeasureError(Exception):
    """A measurement cannot give a trustworthy figure."""


def progress(tool: str, message: str) -> None:
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def report(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}", flush=True)


def run(tool: str, main: Callable[[list[str] | None], int], argv: list[str] | None = None) -> int:
    # Turn every failure into a message and a non-zero exit, so a bench never reads a stale figure
    try:
        return main(argv)
    except SystemExit:
        raise
    except Exception as error:
        print(f"{tool}: error: {error}", file=sys.stderr, flush=True)
        return 1
