"""THD of a differential transient"""

from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from .cli import MeasureError, progress, report, run
from .rawfile import read_plot

TOOL = "thd"
SAMPLES_PER_PERIOD = 1024

# Linear interpolation of a sine errs by about (2*pi*step*f)^2/8 of its peak, so
# a step of a 200th of a period keeps that error near -78 dB.
MAX_STEP_PER_PERIOD = 1 / 200
HARMONICS = range(2, 11)


def resample_periods(time, signal, freq: float, periods: int) -> np.ndarray:
    """Uniform samples over the last whole periods, end point excluded."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if freq <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")

    span = periods / freq
    start = time[-1] - span
    if start < time[0] - 1e-12 * span:
        raise MeasureError(
            f"transient of {time[-1] - time[0]:.6g} s is shorter than {periods} periods of {freq:g} Hz"
        )

    # Check that the simulator resolved every period
    window = time >= start
    steps = np.diff(time[window])
    limit = MAX_STEP_PER_PERIOD / freq
    if steps.size == 0 or steps.max() > limit * (1 + 1e-6):
        raise MeasureError(
            f"time step reaches {steps.max() if steps.size else 0:.3g} s in the analysed window, "
            f"above {limit:.3g} s (set a smaller maximum step in the tran command)"
        )

    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (span / count)
    return np.interp(grid, time, signal)


def harmonic_amplitudes(samples: np.ndarray, periods: int, harmonics=HARMONICS) -> tuple[float, list[float]]:
    """Peak amplitudes of the fundamental and of the listed harmonics."""
    count = samples.size
    highest = max(harmonics)
    if highest * periods >= count // 2:
        raise MeasureError("too few samples per period for the highest harmonic")

    spectrum = np.fft.rfft(samples - samples.mean())
    scale = 2.0 / count
    fundamental = abs(spectrum[periods]) * scale
    return fundamental, [abs(spectrum[k * periods]) * scale for k in harmonics]


def thd_db(samples: np.ndarray, periods: int) -> tuple[float, float]:
    fundamental, harmonics = harmonic_amplitudes(samples, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the analysed window")
    distortion = math.sqrt(sum(amplitude**2 for amplitude in harmonics))
    if distortion <= 0:
        raise MeasureError("harmonics are exactly zero, so THD is undefined")
    return 20 * math.log10(distortion / fundamental), fundamental


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd", description=__doc__)
    parser.add_argument("raw", help="ngspice raw file with a transient plot")
    parser.add_argument("--plus", required=True, help="positive output vector, e.g. v(outp)")
    parser.add_argument("--minus", required=True, help="negative output vector, e.g. v(outn)")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods analysed at the end")
    parser.add_argument("--name", default="thd_db", help="name of the printed THD figure")
    args = parser.parse_args(argv)

    # Read the outputs
    progress(TOOL, f"reading {args.raw}")
    plot = read_plot(args.raw, "transient")
    time = plot.axis
    difference = plot.vector(args.plus) - plot.vector(args.minus)
    progress(TOOL, f"{time.size} points to {time[-1]:.6g} s, last {args.periods} periods of {args.freq:g} Hz")

    # Measure the differential signal
    samples = resample_periods(time, difference, args.freq, args.periods)
    distortion_db, fundamental = thd_db(samples, args.periods)

    report(args.name, distortion_db)
    report("fund_mvp", fundamental * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(run(TOOL, main))
