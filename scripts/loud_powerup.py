#!/usr/bin/env python3
"""Loud power-ups on the Verilog-A model"""

from __future__ import annotations

import argparse
import importlib.util
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.rawfile import RawFileError, read_plot  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TOOL = "loud"
PERIOD = 1e-3
OFFSET_FROM = 30e-3
STEP = 20e-6
LEVEL = 10.0
CALIBRATION_END = 1e-3
SECTION = "## Offset after a loud power-up"

# Worst phases of the long record at each corner, as (sound in Pa, phase in degrees)
# Each polarity keeps the phase whose offset from 30 ms on was largest in `make settle-record`.
WORST_CASES = {
    "typical": [(10, 135), (-10, 135)],
    "slow_cold": [(10, 135), (-10, 135)],
}

# Bump span of the offset bench, as a multiple of the bump's peak time
BENCH_SPAN = 1.2

# Phases of the 20 kHz check, in degrees over half a period, each in both polarities
SOUND_FREQUENCY = 20e3
SOUND_PHASES = (0, 30, 60, 90, 120, 150)


def progress(message: str) -> None:
    print(f"{TOOL}: {message}", file=sys.stderr, flush=True)


def report(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise bench.BenchError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}", flush=True)


# Measurement

def period_means(times: np.ndarray, integral: np.ndarray, period: float, start: float,
                 scale: float = 1.0) -> tuple[np.ndarray, np.ndarray]:
    """Mean of a signal over each whole period from start on, taken from its running integral."""
    times = np.asarray(times, dtype=float)
    integral = np.asarray(integral, dtype=float)
    if times.ndim != 1 or times.shape != integral.shape:
        raise bench.BenchError("time and integral must be 1-D arrays of the same length")
    if times.size < 2 or not np.all(np.isfinite(times)) or not np.all(np.isfinite(integral)):
        raise bench.BenchError("the integral is empty or holds non-finite points")
    if np.any(np.diff(times) <= 0):
        raise bench.BenchError("time does not rise")
    if not period > 0:
        raise bench.BenchError(f"period {period}")
    starts = times[(times >= start) & (times + period <= times[-1] * (1 + 1e-12))]
    if starts.size == 0:
        raise bench.BenchError(f"no whole period after {start * 1e3:g} ms in a run to "
                               f"{times[-1] * 1e3:g} ms")
    ends = np.interp(starts + period, times, integral)
    return starts, (ends - integral[np.searchsorted(times, starts)]) / (period * scale)


def worst(times: np.ndarray, values: np.ndarray) -> tuple[float, float]:
    """The value of largest magnitude, with its sign, and its time."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise bench.BenchError("no finite values to judge")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), float(np.asarray(times)[index])


def bump_peak_time(tau_sensing: float, tau_pga: float) -> float:
    """Time at which a charge left on mm peaks at the output, through the PGA's high-pass."""
    if not tau_sensing > 0 or not tau_pga > 0:
        raise bench.BenchError(f"time constants {tau_sensing} and {tau_pga} s")
    if math.isclose(tau_sensing, tau_pga, rel_tol=1e-9):
        return tau_sensing
    return math.log(tau_sensing / tau_pga) * tau_sensing * tau_pga / (tau_sensing - tau_pga)


def time_constants(params: dict[str, float], code: int) -> tuple[float, float]:
    """Time constants of mm and of the PGA's feedback at a code, after the settle mode."""
    c_sensing = bench.SENSOR_CM + bench.SENSOR_PAD + params["cp_in"]
    c_feedback = (bench.FIXED_UNITS + code) * params["c_unit"] + params.get("c_f_extra", 0.0)
    return params["r_mm"] * c_sensing, params["r_feedback"] * c_feedback


def analyse(raw: Path, vb: float) -> dict[str, float]:
    """Offset and bump of one run from its raw file."""
    try:
        plot = read_plot(raw, "transient")
        times = plot.axis
        out_integral = plot.vector("out_integral")
        done_integral = plot.vector("done_integral")
        code_value = plot.vector("code_value")
        sensing = plot.vector("nfront#mm")
    except RawFileError as error:
        raise bench.BenchError(str(error)) from error

    # Instant of cal_done and the code kept
    done = float(times[-1] - done_integral[-1] / 1000)
    if not 0 < done < CALIBRATION_END:
        raise bench.BenchError(f"{raw}: cal_done at {done * 1e6:.1f} us, not within the calibration")
    code = float(code_value[-1])
    if abs(code - round(code)) > 1e-3 or not 0 <= round(code) <= 31:
        raise bench.BenchError(f"{raw}: code {code}")

    # Output offset from 30 ms after cal_done, and its excursion from there
    starts, means = period_means(times, out_integral, PERIOD, done + OFFSET_FROM, scale=1000)
    offset, offset_at = worst(starts, means)
    bump, bump_at = worst(starts, means - means[0])

    # Charge left on mm 30 ms after cal_done
    grid = done + OFFSET_FROM + np.arange(50) * PERIOD / 50
    stored = float(np.mean(np.interp(grid, times, sensing)) - vb)
    return {"code": round(code), "done_us": done * 1e6, "offset_mv": offset * 1e3,
            "offset_at_s": offset_at - done, "offset_30ms_mv": means[0] * 1e3, "bump_mv": bump * 1e3,
            "bump_at_s": bump_at - done, "mm_stored_mv": stored * 1e3, "end_s": times[-1] - done}


# Runs

def read_params(card: Path) -> dict[str, float]:
    if not card.is_file():
        raise bench.BenchError(f"missing model card {card}")
    params = {}
    for line in card.read_text().splitlines():
        if line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            params[name] = float(value)
    missing = [name for name in ("a0", "r_mm", "r_feedback", "c_unit", "cp_in", "vb_frac", "avdd",
                                 "settle_g_pga") if name not in params]
    if missing:
        raise bench.BenchError(f"{card} lacks {', '.join(missing)}")
    return params


def corner_header(card: Path) -> tuple[str, list[str]]:
    """Corner name and lines of the header beside a card, without the sign-off options."""
    path = card.resolve().parent / "header.spice"
    if not path.is_file():
        raise bench.BenchError(f"no header.spice beside {card}, so its corner is unknown")
    lines = path.read_text().splitlines()
    name = lines[0].lstrip("* ").strip() if lines and lines[0].startswith("*") else "unknown"

    # Leave out the options, as the model records do, because rshunt moves the TOhm nodes
    return name, [line for line in lines if not line.lower().startswith(".option")]


def run_settle(folder: Path, header: list[str], card: Path, osdi: Path, sound: float, phase: float,
               stop: float, vb: float) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    tokens = {"$MODEL_CARD": str(card), "$MODEL_OSDI": str(osdi), "$STOP": f"{stop:.6g}",
              "$STEP": f"{STEP:g}", "sound=10": f"sound={sound:g}", "phase=0": f"phase={phase:g}"}
    deck = bench.build_deck("model_settle.spice", folder / "settle.sp", header, tokens)
    started = time.monotonic()
    bench.run_deck(deck, [])
    figures = analyse(folder / "settle.raw", vb)
    figures["cpu_s"] = time.monotonic() - started
    (folder / "settle.raw").unlink()
    return figures


def stop_time(params: dict[str, float], code: int, span: float) -> float:
    """End of a run: 30 ms after cal_done, and span times the bump's peak time."""
    peak = bump_peak_time(*time_constants(params, code))
    return CALIBRATION_END + max(OFFSET_FROM + 2 * PERIOD, span * peak)


def code_error(silent_error: float, code: int, reference: int, params: dict[str, float]) -> float:
    """Gain error of a code, from the silent run's error and the model's PGA gain at 1 kHz."""
    if not all(0 <= value <= 31 for value in (code, reference)) or not math.isfinite(silent_error):
        raise bench.BenchError(f"code {code}, silent code {reference}, silent error {silent_error}")
    return silent_error + 20 * math.log10(abs(bench.pga_gain(code, 1e3, params))
                                          / abs(bench.pga_gain(reference, 1e3, params)))


def silent_code(folder: Path, header: list[str], tokens: dict[str, str]) -> dict[str, float]:
    deck = bench.build_deck("model_calibration.spice", folder / "silent.sp", header, tokens)
    return bench.run_deck(deck, ["code", "gain_error_db"])


# Commands

def record(args: argparse.Namespace) -> int:
    """Every phase in both polarities on a fitted card, run over the bump."""
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    card = args.card.resolve()
    params = read_params(card)
    corner, header = corner_header(card)
    mode = "off" if args.without_mode else "on"

    # Switch the settle mode off in a copy of the card, for the offset that it has to clear
    if args.without_mode:
        lines = [line for line in card.read_text().splitlines()
                 if not line.startswith(("+ settle_g_pga=", "+ settle_g_mm="))]
        card = args.out / "without_mode.model"
        card.write_text("\n".join(lines + ["+ settle_g_pga=0", "+ settle_g_mm=0"]) + "\n")
    osdi = args.out / "micpreamp.osdi"
    bench.compile_model(osdi)
    vb = params["vb_frac"] * params["avdd"]

    # Size the run on the silent code
    silent = silent_code(args.out, header, {"$MODEL_CARD": str(card), "$MODEL_OSDI": str(osdi)})
    stop = stop_time(params, int(round(silent["code"])), args.span)
    tau_sensing, tau_pga = time_constants(params, int(round(silent["code"])))
    progress(f"{corner}, settle mode {mode}: mm {tau_sensing:.1f} s, PGA {tau_pga:.1f} s, "
             f"runs to {stop:.1f} s")

    cases = [(sign * LEVEL, 180.0 * step / args.phases) for step in range(args.phases) for sign in (1, -1)]

    def simulate(case):
        sound, phase = case
        folder = args.out / f"{'pos' if sound > 0 else 'neg'}_{phase:g}"
        figures = run_settle(folder, header, card, osdi, sound, phase, stop, vb)
        progress(f"{corner} {sound:+g} Pa {phase:g} deg: offset {figures['offset_mv']:.2f} mV, "
                 f"bump {figures['bump_mv']:.2f} mV, {figures['cpu_s']:.0f} s")
        return figures

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(simulate, cases))
    rows = [{"corner": corner, "mode": mode, "sound": sound, "phase": phase, **figures}
            for (sound, phase), figures in zip(cases, results)]
    summary = {"corner": corner, "mode": mode, "tau_sensing_s": tau_sensing, "tau_pga_s": tau_pga, "stop_s": stop,
               "silent_code": int(round(silent["code"])), "rows": rows}
    (args.out / "record.json").write_text(json.dumps(summary, indent=1))

    # Print the worst of each polarity
    for sign, name in ((1, "pos"), (-1, "neg")):
        chosen = [row for row in rows if row["sound"] * sign > 0]
        offset = max(chosen, key=lambda row: abs(row["offset_mv"]))
        bump = max(chosen, key=lambda row: abs(row["bump_mv"]))
        report(f"{name}_offset_mv", offset["offset_mv"])
        report(f"{name}_offset_phase", offset["phase"])
        report(f"{name}_bump_mv", bump["bump_mv"])
    progress(f"results in {args.out / 'record.json'}")
    return 0


def table(records: list[dict]) -> list[str]:
    lines = ["| Corner | Settle mode | Sound (Pa) | Phase (deg) | Code | Offset from 30 ms (mV) | At (s) "
             "| Offset at 30 ms (mV) | Bump (mV) | Bump at (s) | Left on mm at 30 ms (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for summary in records:
        for row in summary["rows"]:
            lines.append(f"| {row['corner']} | {summary.get('mode', 'on')} | {row['sound']:+g} | {row['phase']:g} "
                         f"| {row['code']} "
                         f"| {row['offset_mv']:.2f} | {row['offset_at_s']:.3f} | {row['offset_30ms_mv']:.2f} "
                         f"| {row['bump_mv']:.2f} | {row['bump_at_s']:.2f} | {row['mm_stored_mv']:.3f} |")
    return lines


def document(args: argparse.Namespace) -> int:
    """Write the tables of the long records into the records document."""
    records = []
    for path in args.results:
        if not path.is_file():
            raise bench.BenchError(f"missing {path}, run the record first")
        records.append(json.loads(path.read_text()))
    text = args.document.read_text()
    if SECTION not in text:
        raise bench.BenchError(f"{args.document} has no section '{SECTION}'")
    head, _, rest = text.partition(SECTION)
    body, heading, tail = rest.partition("\n## ")
    intro = re.split(r"\n(?:Made by `|\| Corner \|)", body, maxsplit=1)[0].rstrip("\n")
    corners = ["| Corner | Settle mode | mm (s) | PGA (s) | Run to (s) | Worst offset from 30 ms (mV) "
               "| Worst bump (mV) |", "|---|---|---|---|---|---|---|"]
    for summary in records:
        offset = max(summary["rows"], key=lambda row: abs(row["offset_mv"]))
        bump = max(summary["rows"], key=lambda row: abs(row["bump_mv"]))
        corners.append(f"| {summary['corner']} | {summary.get('mode', 'on')} | {summary['tau_sensing_s']:.1f} | {summary['tau_pga_s']:.1f} "
                       f"| {summary['stop_s']:.1f} | {offset['offset_mv']:.2f} | {bump['bump_mv']:.2f} |")
    made = f"\nMade by `{args.command}`.\n" if args.command else ""
    new = (head + SECTION + intro + "\n" + made + "\n" + "\n".join(corners) + "\n\n"
           + "\n".join(table(records)) + "\n" + (("\n## " + tail) if heading else ""))
    args.document.write_text(new)
    progress(f"wrote the tables into {args.document}")
    return 0


def environment() -> dict[str, str]:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise bench.BenchError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise bench.BenchError(f"{name} names a missing file {values[name]}")
    if not (ROOT / "build" / "cosim" / "mic_cal_cosim.so").is_file():
        raise bench.BenchError("build/cosim/mic_cal_cosim.so is missing, run make cosim")
    return values


def fitted_model(env: dict[str, str]) -> tuple[Path, Path, Path, dict[str, float], list[str]]:
    """Fit the blocks at the corner and sample that signoff gives, and compile the model."""
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    seed = os.environ.get("SIGNOFF_SEED", "none")
    progress(f"corner {env['SIGNOFF_CORNER']}, seed {seed}, avdd {vdd} V, in {folder}")
    transistors = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    params, _, _ = bench.fit_blocks(folder, transistors, vdd)
    card = folder / "micpreamp_fitted.model"
    bench.write_card(card, params, env["SIGNOFF_CORNER"])
    osdi = folder / "micpreamp.osdi"
    bench.compile_model(osdi)
    header = [line for line in Path(env["SIGNOFF_HEADER"]).read_text().splitlines()
              if not line.lower().startswith(".option")]
    return folder, card, osdi, params, header


def offset(args: argparse.Namespace) -> int:
    """Offset bench: the worst phases of the long record at this corner and sample."""
    env = environment()
    corner = env["SIGNOFF_CORNER"]
    if corner not in WORST_CASES:
        raise bench.BenchError(f"no worst phases recorded for corner {corner}")
    folder, card, osdi, params, header = fitted_model(env)
    vb = params["vb_frac"] * params["avdd"]
    silent = silent_code(folder, header, {"$MODEL_CARD": str(card), "$MODEL_OSDI": str(osdi)})
    stop = stop_time(params, int(round(silent["code"])), BENCH_SPAN)
    progress(f"runs to {stop:.2f} s")
    report("ota_offset_mv", params["ota_offset"] * 1e3)
    for sound, phase in WORST_CASES[corner]:
        figures = run_settle(folder / f"sound_{sound:g}_phase_{phase:g}", header, card, osdi, sound,
                             phase, stop, vb)
        progress(f"{sound:+g} Pa at {phase:g} deg: code {figures['code']}, offset {figures['offset_mv']:.3f} mV "
                 f"at {figures['offset_at_s']:.3f} s, bump {figures['bump_mv']:.3f} mV, "
                 f"{figures['cpu_s']:.0f} s")
        report("offset_mv", figures["offset_mv"])
        report("bump_mv", figures["bump_mv"])
        report("mm_stored_mv", figures["mm_stored_mv"])
    return 0


def sound(args: argparse.Namespace) -> int:
    """20 kHz bench: the trim after a 10 Pa, 20 kHz tone over a fixed set of phases."""
    env = environment()
    folder, card, osdi, params, header = fitted_model(env)
    tokens = {"$MODEL_CARD": str(card), "$MODEL_OSDI": str(osdi)}
    silent = silent_code(folder, header, tokens)
    reference = int(round(silent["code"]))

    # Refer each code to the silent one through the model's gain at 1 kHz
    # The 20 kHz output sits on the offset that the last autozero stores, so the code found is
    # judged and not the tone.
    errors = []
    for phase in SOUND_PHASES:
        for level in (LEVEL, -LEVEL):
            case = {**tokens, "sound=0 gain_scale=1.0": f"sound={level:g} gain_scale=1.0",
                    "ftone=1k phase=0": f"ftone={SOUND_FREQUENCY:g} phase={phase:g}"}
            deck = bench.build_deck("model_calibration.spice", folder / f"sound_{level:g}_{phase:g}.sp",
                                    header, case)
            code = bench.run_deck(deck, ["code"])["code"]
            if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= 31:
                raise bench.BenchError(f"{deck.name}: code {code}")
            error = code_error(silent["gain_error_db"], round(code), reference, params)
            progress(f"{level:+g} Pa at {phase:g} deg: code {round(code)}, {error:+.3f} dB")
            errors.append(error)
    report("gain_error_db", max(errors, key=abs))
    report("least_db", min(errors))
    report("greatest_db", max(errors))
    report("silent_code", reference)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="mode", required=True)
    long_record = commands.add_parser("record", help="every phase on a fitted card, over the bump")
    long_record.add_argument("--card", type=Path, required=True, help="fitted card of the model bench")
    long_record.add_argument("--out", type=Path, required=True)
    long_record.add_argument("--phases", type=int, default=8, help="phases over 0 to 180 degrees, each in both polarities")
    long_record.add_argument("--span", type=float, default=2.0, help="run length as a multiple of the bump's peak time")
    long_record.add_argument("--jobs", type=int, default=2)
    long_record.add_argument("--without-mode", action="store_true", help="switch the settle mode off")
    writer = commands.add_parser("document", help="write the long records' tables into a document")
    writer.add_argument("results", type=Path, nargs="+", help="record.json of each corner")
    writer.add_argument("--document", type=Path, default=ROOT / "model" / "records.md")
    writer.add_argument("--command", default="", help="command line to name beside the tables")
    commands.add_parser("offset", help="offset bench for signoff")
    commands.add_parser("sound", help="20 kHz bench for signoff")
    args = parser.parse_args(argv)
    if args.mode == "record" and (args.phases < 1 or args.jobs < 1 or not args.span > 0):
        raise bench.BenchError("--phases and --jobs must be at least 1 and --span positive")
    return {"record": record, "document": document, "offset": offset, "sound": sound}[args.mode](args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
