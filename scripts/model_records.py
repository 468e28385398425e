#!/usr/bin/env python3
"""Long records of the front end on its Verilog-A model"""

from __future__ import annotations

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thd import thd_db  # noqa: E402
from measure.weighting import a_weight  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TOOL = "records"
TONE = 1e3
SAMPLE_STEP = 5e-6
SETTLE = 0.02


def progress(message: str) -> None:
    print(f"{TOOL}: {message}", file=sys.stderr, flush=True)


def read_card(path: Path) -> dict[str, float]:
    """Parameters of a fitted model card."""
    if not path.is_file():
        raise bench.BenchError(f"missing model card {path}, run the model bench first")
    params = {}
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            params[name] = float(value)
    if "a0" not in params or "white_fe" not in params:
        raise bench.BenchError(f"{path} is not a fitted card with noise")
    return params


def corner_header(card: Path) -> list[str]:
    """Corner lines of the header that the card's run used."""
    path = card.resolve().parent / "header.spice"
    if not path.is_file():
        raise bench.BenchError(f"no header.spice beside {card}, so its corner is unknown")

    # Leave out the sign-off options, because their rshunt of 1 POhm to ground moves the model's
    # TOhm nodes after preset opens, and that drift leaks into the spectra
    return [line for line in path.read_text().splitlines() if not line.lower().startswith(".option")]


def noise_density(freq: np.ndarray, params: dict[str, float]) -> np.ndarray:
    """Input-referred density of the model's noise groups in V^2/Hz."""
    density = np.zeros_like(freq)
    for key in ("fe", "pr", "pga", "other"):
        exponent = params.get(f"exponent_{key}", 1.0)
        density = density + params[f"white_{key}"] + params[f"flicker_{key}"] / freq**exponent
    return density


def noise_waveform(params: dict[str, float], duration: float, step: float, seed: int) -> tuple[np.ndarray, np.ndarray]:
    """Seeded V_M noise with the fitted density from 10 Hz up."""
    count = int(round(duration / step))
    freq = np.fft.rfftfreq(count, step)
    density = np.zeros_like(freq)
    inside = freq >= 10
    density[inside] = noise_density(freq[inside], params)
    generator = np.random.default_rng(seed)
    scale = np.sqrt(density * count / step / 2) / math.sqrt(2)
    spectrum = scale * (generator.standard_normal(freq.size) + 1j * generator.standard_normal(freq.size))
    return np.arange(count) * step, np.fft.irfft(spectrum, n=count)


def sndr(time: np.ndarray, signal: np.ndarray, periods: int, weighted: bool) -> tuple[float, float]:
    """SNDR in dB over 20 Hz to 20 kHz from the last whole periods, and the tone's peak."""
    span = periods / TONE
    start = time[-1] - span
    if start < time[0]:
        raise bench.BenchError("transient shorter than the analysed periods")
    count = int(round(span / SAMPLE_STEP))
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, signal)

    # Remove the straight part of the slow drift of the TOhm nodes, fitted together with the tone
    # so that the tone keeps its own amplitude
    omega = 2 * math.pi * TONE * (grid - grid[0])
    ramp = (grid - grid[0]) / span
    basis = np.column_stack([np.ones(count), ramp, np.sin(omega), np.cos(omega)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    samples = samples - basis[:, :2] @ coefficients[:2]

    # Window with a four-term Blackman-Harris, so that what is left of the drift stays out of the
    # band, and take the tone as its main lobe
    phase = 2 * math.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    freq = np.fft.rfftfreq(count, span / count)
    lobe = np.arange(periods - 4, periods + 5)
    tone = float(np.sum(power[lobe]))
    band = (freq >= 20) & (freq <= 20e3)
    band[lobe] = False
    rest = power[band] * (a_weight(freq[band]) ** 2 if weighted else 1)
    if tone <= 0 or np.sum(rest) <= 0:
        raise bench.BenchError("no tone or no noise in the analysed window")
    peak = 2 * math.sqrt(tone / np.sum(window**2) / count)
    return 10 * math.log10(tone / np.sum(rest)), peak


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", type=Path, required=True, help="fitted model card of the model bench")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_records")
    args = parser.parse_args(argv)

    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    params = read_card(args.card)
    osdi = args.out / "micpreamp.osdi"
    bench.compile_model(osdi)

    header = corner_header(args.card)
    tokens = {"$MODEL_CARD": str(args.card.resolve()), "$MODEL_OSDI": str(osdi)}
    rows = []

    # Response over the band at both code extremes
    for code in (0, 31):
        deck = bench.build_deck("model_response.spice", args.out / f"response_code_{code}.sp",
                                header + [f".param code={code}"], tokens)
        figures = bench.run_deck(deck, ["gain_20_db", "gain_1k_db", "gain_20k_db", "ripple_db"])
        for name in ("gain_20_db", "gain_1k_db", "gain_20k_db", "ripple_db"):
            rows.append((f"response code {code}", name, figures[name]))

    # THD against level at code 16, no noise
    silent = args.out / "silence.txt"
    silent.write_text("0 0\n1 0\n")
    for level in (1, 2, 5, 10, 15, 20):
        deck = bench.build_deck("model_tone.spice", args.out / f"thd_pa_{level}.sp",
                                header + [".param code=16"],
                                {**tokens, "$NOISE_FILE": str(silent), "$STEP": "1u", "$STOP": "12m",
                                 "pa=1": f"pa={level}"})
        bench.run_deck(deck, [])
        time, table = bench.read_sweep(args.out / "tone.txt", 2)
        difference = table[:, 0] - table[:, 1]
        window = time >= time[-1] - 10 / TONE
        grid = np.linspace(time[-1] - 10 / TONE, time[-1], 10 * 1024, endpoint=False)
        distortion, fundamental = thd_db(np.interp(grid, time[window], difference[window]), 10)
        rows.append((f"thd pa {level}", "thd_db", distortion))
        rows.append((f"thd pa {level}", "fund_mvp", fundamental * 1e3))

    # SNDR from a long spectrum with seeded noise
    duration = 0.25
    time_points, waveform = noise_waveform(params, duration, SAMPLE_STEP, seed=1)
    noise_file = args.out / "noise_vm.txt"
    np.savetxt(noise_file, np.column_stack([time_points, waveform]), fmt="%.9e")
    for level in (1, 10):
        deck = bench.build_deck("model_tone.spice", args.out / f"sndr_pa_{level}.sp",
                                header + [".param code=16"],
                                {**tokens, "$NOISE_FILE": str(noise_file), "$STEP": f"{SAMPLE_STEP:g}",
                                 "$STOP": f"{duration - SAMPLE_STEP:g}", "pa=1": f"pa={level}"})
        bench.run_deck(deck, [])
        time, table = bench.read_sweep(args.out / "tone.txt", 2)
        difference = table[:, 0] - table[:, 1]
        periods = int((duration - SETTLE - 2 * SAMPLE_STEP) * TONE)
        plain, peak = sndr(time, difference, periods, weighted=False)
        weighted, _ = sndr(time, difference, periods, weighted=True)
        rows.append((f"sndr pa {level}", "sndr_db", plain))
        rows.append((f"sndr pa {level}", "sndr_dba", weighted))
        rows.append((f"sndr pa {level}", "fund_mvp", peak * 1e3))

    # Power-up calibration with a 10 Pa tone present throughout
    for sound in (10, -10):
        deck = bench.build_deck("model_calibration.spice", args.out / f"calibration_sound_{sound}.sp",
                                header, {**tokens, "sound=0": f"sound={sound}"})
        figures = bench.run_deck(deck, ["code", "vout_mvp", "offset_mv", "gain_error_db"])
        for name in ("code", "gain_error_db", "offset_mv"):
            rows.append((f"calibration sound {sound}", name, figures[name]))

    # Write the table
    lines = ["| Record | Figure | Value |", "|---|---|---|"]
    lines += [f"| {record} | {name} | {value:.5g} |" for record, name, value in rows]
    summary = args.out / "summary.md"
    summary.write_text("Generated by scripts/model_records.py from the Verilog-A model.\n\n"
                       + "\n".join(lines) + "\n")
    for record, name, value in rows:
        print(f"{record.replace(' ', '_')}_{name} = {value:.6g}", flush=True)
    progress(f"table in {summary}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
