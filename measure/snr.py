"""A-weighted noise and SNR from an ngspice .noise raw file"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from .cli import MeasureError, progress, report, run
from .rawfile import Plot, read_plot
from .weighting import a_weight

TOOL = "snr"
POINTS_PER_DECADE = 400
UNITS_TOLERANCE = 0.01


def band_power(freq, power_density, f_low: float = 20.0, f_high: float = 20e3,
               weighted: bool = True) -> float:
    """Integrate a power density (V^2/Hz) over the band, A-weighted if asked."""
    freq = np.asarray(freq, dtype=float)
    power_density = np.asarray(power_density, dtype=float)

    # Check the grid
    if freq.ndim != 1 or freq.shape != power_density.shape or freq.size < 2:
        raise MeasureError("frequency and density must be 1-D arrays of the same length")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise strictly")
    if not 0 < f_low < f_high:
        raise MeasureError(f"bad band {f_low} to {f_high} Hz")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(
            f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not the band {f_low:g} to {f_high:g} Hz"
        )
    if np.any(power_density < 0):
        raise MeasureError("power density must not be negative")

    # Resample onto a dense logarithmic grid
    # Interpolate log-log where the density is positive, so flat and 1/f
    # spectra come out exact between the simulated points.
    count = max(int(math.ceil(math.log10(f_high / f_low) * POINTS_PER_DECADE)), 16) + 1
    log_grid = np.linspace(math.log(f_low), math.log(f_high), count)
    log_freq = np.log(freq)
    if np.all(power_density > 0):
        density = np.exp(np.interp(log_grid, log_freq, np.log(power_density)))
    else:
        density = np.interp(log_grid, log_freq, power_density)

    # Integrate over ln f
    grid = np.exp(log_grid)
    integrand = density * grid
    if weighted:
        integrand = integrand * a_weight(grid) ** 2
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_grid)))


@dataclass
class NoisePlot:
    freq: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray
    devices: dict[str, np.ndarray]
    parents: dict[str, str | None]
    units: str


def contribution_names(plot: Plot) -> list[str]:
    return [
        name for name in plot.names()
        if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"
    ]


def parent_of(name: str, names: list[str]) -> str | None:
    """The device total that a partial vector (such as '_thermal') belongs to."""
    best = None
    for other in names:
        if other != name and name.startswith(other + "_"):
            if best is None or len(other) > len(best):
                best = other
    return best


def load_noise(path: str) -> NoisePlot:
    plot = read_plot(path, "noise spectral density")
    freq = plot.axis
    input_density = plot.vector("inoise_spectrum")
    output_density = plot.vector("onoise_spectrum")
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasureError(f"{path}: inoise_spectrum or onoise_spectrum is zero somewhere")

    names = contribution_names(plot)
    devices = {name: plot.vector(name) for name in names}
    parents = {name: parent_of(name, names) for name in names}
    units = contribution_units(path, output_density, devices, parents)
    return NoisePlot(freq, input_density, output_density, devices, parents, units)


def contribution_units(path, output_density, devices, parents) -> str:
    """Decide from the data whether device vectors are V/rtHz or V^2/Hz."""
    totals = [values for name, values in devices.items() if parents[name] is None]
    if not totals:
        return "none"

    # Compare both readings against the total output noise
    output_power = output_density**2
    as_amplitude = np.median(sum(values**2 for values in totals) / output_power)
    as_power = np.median(sum(totals) / output_power)
    if abs(as_amplitude - 1) < UNITS_TOLERANCE:
        return "V/rtHz"
    if abs(as_power - 1) < UNITS_TOLERANCE:
        return "V^2/Hz"
    raise MeasureError(
        f"{path}: device noise vectors add up to neither onoise_spectrum nor its square "
        f"(ratios {as_amplitude:.4g} and {as_power:.4g}), so their units are unknown"
    )


def group_power_density(noise: NoisePlot, name: str, pattern: str) -> tuple[np.ndarray, list[str]]:
    """Input-referred power density of the devices whose vector names match."""
    try:
        regex = re.compile(pattern, re.IGNORECASE)
    except re.error as error:
        raise MeasureError(f"group {name}: bad regex '{pattern}' ({error})") from error

    matched = [device for device in noise.devices if regex.search(device)]
    if not matched:
        raise MeasureError(f"group {name}: regex '{pattern}' matches no device noise vector")

    # Count a partial vector only when its device total is not matched too
    chosen = [device for device in matched if noise.parents[device] not in matched]

    # Refer each device to the input through |H| = onoise / inoise
    gain_squared = (noise.output_density / noise.input_density) ** 2
    total = np.zeros_like(noise.freq)
    for device in chosen:
        values = noise.devices[device]
        power = values**2 if noise.units == "V/rtHz" else values
        total = total + power / gain_squared
    return total, chosen


def parse_group(text: str) -> tuple[str, str]:
    name, separator, pattern = text.partition("=")
    if not separator or not re.fullmatch(r"[A-Za-z0-9_]+", name) or not pattern:
        raise MeasureError(f"group '{text}' must read NAME=REGEX with NAME of letters, digits and _")
    return name, pattern


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.snr", description=__doc__)
    parser.add_argument("raw", help="ngspice raw file with the noise1 plot")
    parser.add_argument("--signal-vp", type=float, required=True,
                        help="signal peak at the input in volts (0.01 for 1 Pa)")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="report the A-weighted input share of matching devices")
    parser.add_argument("--f-low", type=float, default=20.0)
    parser.add_argument("--f-high", type=float, default=20e3)
    args = parser.parse_args(argv)

    if not args.signal_vp > 0:
        raise MeasureError("--signal-vp must be positive")
    groups = [parse_group(text) for text in args.group]
    if len({name for name, _ in groups}) != len(groups):
        raise MeasureError("group names must differ")

    # Read the spectra
    progress(TOOL, f"reading {args.raw}")
    noise = load_noise(args.raw)
    progress(TOOL, f"{noise.freq.size} points from {noise.freq[0]:g} to {noise.freq[-1]:g} Hz, "
                   f"{len(noise.devices)} device vectors in {noise.units}")

    # Integrate the input-referred noise
    input_power = band_power(noise.freq, noise.input_density**2, args.f_low, args.f_high)
    noise_rms = math.sqrt(input_power)
    if noise_rms <= 0:
        raise MeasureError("input-referred noise integrates to zero")
    snr_dba = 20 * math.log10(args.signal_vp / math.sqrt(2) / noise_rms)

    # Integrate each group
    shares = []
    for name, pattern in groups:
        density, chosen = group_power_density(noise, name, pattern)
        progress(TOOL, f"group {name}: {len(chosen)} vectors")
        shares.append((name, math.sqrt(band_power(noise.freq, density, args.f_low, args.f_high))))

    report("snr_dba", snr_dba)
    report("noise_uv", noise_rms * 1e6)
    for name, rms in shares:
        report(f"noise_{name}_uv", rms * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(run(TOOL, main))
