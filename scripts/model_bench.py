#!/usr/bin/env python3
"""Verilog-A model of the front end against its transistors"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.snr import band_power, group_power_density, load_noise  # noqa: E402

TOOL = "model"
MODEL_SOURCE = ROOT / "model" / "micpreamp.va"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# Faults in an ngspice log that void its figures
LOG_FAULTS = [
    re.compile(pattern, re.IGNORECASE) for pattern in (
        r"transient op started",
        r"timestep too small",
        r"\berror\b",
        r"measure .* failed",
        r"simulation\(s\) aborted",
        r"gmin stepping failed",
        r"source stepping failed",
        r"no convergence",
        r"singular matrix",
    )
]

# Noise groups, as in the noise bench
# fe_core holds the sensing-node pseudo-resistors, which are split off as their own group here.
NOISE_GROUPS = {
    "fe_core": r"xdut\.xcore\.xfe\.",
    "pseudo_r": r"xdut\.xcore\.xfe\.xmp(ra|rb|rda|rdb|ga|gb)\.",
    "pga": r"xdut\.xcore\.xpga\.",
    "other": r"^onoise_(?!.*xdut\.xcore\.(xfe|xpga)\.)",
}
SENSOR_CM = 1e-12
SENSOR_CUNIT = 2e-12
SENSOR_PAD = 0.1e-12
FIXED_UNITS = 18
SWITCHED_UNITS = 31
OTA_FIT_SWING = 2.2


class BenchError(Exception):
    """A simulation or fit cannot give a trustworthy figure."""


def progress(message: str) -> None:
    print(f"{TOOL}: {message}", file=sys.stderr, flush=True)


def report(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}", flush=True)


# Decks

def inline(path: Path, depth: int = 0) -> list[str]:
    """Deck lines with every project include replaced by the file's own lines."""
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise BenchError(f"missing deck or include {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(ROOT / match.group(1), depth + 1)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def fill_tokens(lines: list[str], tokens: dict[str, str]) -> list[str]:
    body = []
    for line in lines:
        for token, value in tokens.items():
            line = line.replace(token, value)
        body.append(line)
    return body


def build_deck(template: str, target: Path, preamble: list[str], tokens: dict[str, str]) -> Path:
    lines = inline(ROOT / "benches" / template)
    body = fill_tokens(lines[1:], tokens)
    target.write_text("\n".join([lines[0], *preamble, *body]) + "\n")
    return target


def read_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text: str, deck: Path) -> None:
    for line in text.splitlines():
        for fault in LOG_FAULTS:
            if fault.search(line):
                raise BenchError(f"{deck.name}: '{line.strip()}'")


def run_deck(deck: Path, wanted: list[str]) -> dict[str, float]:
    """Run one deck in its folder and return the figures it must print."""
    log = deck.with_suffix(".log")
    progress(f"running {deck.name}")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    progress(f"{deck.name} took {time.monotonic() - start:.1f} s")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, deck)
    figures = read_figures(text)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"{deck.name}: no figure {', '.join(missing)} in {log}")
    for name in wanted:
        if not math.isfinite(figures[name]):
            raise BenchError(f"{deck.name}: {name} is {figures[name]}")
    return figures


def read_table(path: Path, columns: int) -> np.ndarray:
    """Columns of a wrdata file, which repeats the sweep before every vector."""
    return read_sweep(path, columns)[1]


def read_sweep(path: Path, columns: int) -> tuple[np.ndarray, np.ndarray]:
    """Sweep and columns of a wrdata file."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: unreadable line '{line.strip()}'") from error
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] != 2 * columns or table.shape[0] < 8:
        raise BenchError(f"{path}: expected {2 * columns} columns and at least 8 rows")
    return table[:, 0], table[:, 1::2]


# Fits

def fit_follower(figures: dict[str, float], vdd: float) -> dict[str, float]:
    """Follower, injector and ladder parameters from the core's own runs."""
    gain = figures["follower_gain"]
    sub_per_vm = figures["sub_per_vm"]
    if not 0.5 < gain < 1.05 or sub_per_vm <= 0:
        raise BenchError(f"follower gain {gain} or sub per V_M {sub_per_vm} out of range")
    c_guard = SENSOR_CUNIT
    guard_load = (c_guard + c_guard * gain) / figures["guard_ratio"] - 2 * c_guard
    dv_inj = (figures["inj_hi_frac"] - figures["inj_lo_frac"]) * vdd
    c_inj = figures["c_inj_ff"] * 1e-15
    if dv_inj <= 0 or c_inj <= 0:
        raise BenchError(f"injector step {dv_inj} V on {c_inj} F")

    # Injected charge in V_M volts
    # The step on sub over the 1 kHz transfer gives the charge as a V_M that the sensor would
    # need for the same step, whatever the node capacitance.
    step_vm = figures["sub_step"] / sub_per_vm

    # Core capacitance from the node balance at mm
    # The probe current gives about 4 fF less than the balance of the measured transfer, so the
    # balance is used and the model's mm over V_M equals the block's.
    mm_per_vm = figures["mm_per_vm"]
    bootstrapped = c_guard * (1 - figures["guard_ratio"]) + SENSOR_CUNIT * (1 - gain)
    cp_in = SENSOR_CM / mm_per_vm - SENSOR_CM - SENSOR_PAD - bootstrapped
    if not 0 < cp_in < 2e-12:
        raise BenchError(f"core capacitance {cp_in} F from mm over V_M {mm_per_vm} out of range")
    return {
        "a_follower": gain,
        "a_dummy": gain,
        "cp_in": cp_in,
        "cp_slope": figures["cp_slope_ff"] * 1e-15,
        "c_guard_core": max(guard_load, 0.0),
        "sub_shift": figures["sub_dc"] - gain * figures["mm_dc"],
        "sfd_shift": figures["sf_d_dc"] - gain * figures["mm_d_dc"],
        "r_mm": figures["r_mm_gohm"] * 1e9,
        "r_mm_dummy": figures["r_mm_gohm"] * 1e9,
        "r_guard": figures["r_mm_gohm"] * 1e9,
        "c_inj": c_inj,
        "inj_gain": step_vm * SENSOR_CM / (c_inj * dv_inj),
        "vb_frac": figures["vb_frac"],
        "vcm_frac": figures["vcm_frac"],
        "inj_lo_frac": figures["inj_lo_frac"],
        "inj_hi_frac": figures["inj_hi_frac"],
        "vth_frac": figures["vth_frac"],
    }


def fit_transfer(output: np.ndarray, error: np.ndarray, swing: float = OTA_FIT_SWING) -> dict[str, float]:
    """Open-loop gain and compression from the OTA's static input error against its output."""
    output = np.asarray(output, dtype=float)
    error = np.asarray(error, dtype=float)
    if output.shape != error.shape or output.ndim != 1:
        raise BenchError("output and error must be 1-D arrays of the same length")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(error)):
        raise BenchError("the transfer holds non-finite points")
    inside = np.abs(output) <= swing
    if np.count_nonzero(inside) < 8 or output[inside].max() < 0.8 * swing or output[inside].min() > -0.8 * swing:
        raise BenchError(f"the sweep does not reach {0.8 * swing:g} V of output both ways")

    # Take the small-signal gain from the middle of the sweep
    # The offset and the even term belong to the autozero and the common mode, so they are dropped.
    middle = np.abs(output) <= 0.25 * swing
    if np.count_nonzero(middle) < 4:
        raise BenchError("fewer than four points in the middle of the sweep")
    basis = np.column_stack([output[middle] ** power for power in (0, 1, 2)])
    (offset, slope, even), *_ = np.linalg.lstsq(basis, error[middle], rcond=None)
    if slope <= 0:
        raise BenchError(f"the input error falls with the output (slope {slope:g})")

    # Fit the compression terms and the knee where the CMFB saturates
    # Each subset of terms is fitted by least squares on a grid of knee places and widths, and the
    # best fit whose terms are not negative is kept, so that the error rises with the output.
    excess = error[inside] - offset - slope * output[inside] - even * output[inside] ** 2
    chosen = output[inside]
    best = (float(np.sum(excess**2)), {})
    for knee_v in np.arange(0.5, swing + 1e-9, 0.01):
        for knee_width in (0.01, 0.02, 0.05, 0.1, 0.2):
            columns = {3: chosen**3, 5: chosen**5,
                       "knee": knee_width * softplus((np.abs(chosen) - knee_v) / knee_width) * np.sign(chosen)}
            for terms in ((3, 5, "knee"), (3, "knee"), (5, "knee"), ("knee",), (3, 5), (3,), (5,)):
                basis = np.column_stack([columns[term] for term in terms])
                coefficients, *_ = np.linalg.lstsq(basis, excess, rcond=None)
                if np.any(coefficients < 0):
                    continue
                residual = float(np.sum((basis @ coefficients - excess) ** 2))
                if residual < best[0]:
                    best = (residual, {**dict(zip(terms, coefficients)), "knee_v": knee_v,
                                       "knee_width": knee_width})
    terms = best[1]
    fitted = {"a0": 1.0 / slope, "comp3": float(terms.get(3, 0.0)), "comp5": float(terms.get(5, 0.0)),
              "knee_gain": float(terms.get("knee", 0.0)), "ota_offset": float(offset)}
    if fitted["knee_gain"] > 0:
        fitted.update(knee_v=float(terms["knee_v"]), knee_width=float(terms["knee_width"]))
    return fitted


def softplus(value: np.ndarray) -> np.ndarray:
    return np.where(value > 40, value, np.log1p(np.exp(np.minimum(value, 40))))


def ota_error(output: np.ndarray, params: dict[str, float]) -> np.ndarray:
    """The model's OTA input error at a differential output, as in the Verilog-A."""
    output = np.asarray(output, dtype=float)
    knee = 0.0
    if params.get("knee_gain", 0.0) > 0:
        width = params["knee_width"]
        knee = params["knee_gain"] * width * softplus((np.abs(output) - params["knee_v"]) / width) * np.sign(output)
    return output / params["a0"] + params["comp3"] * output**3 + params["comp5"] * output**5 + knee


def pga_gain(code: float, frequency: float, params: dict[str, float]) -> complex:
    """Closed-loop gain of the model's PGA from one input to the differential output."""
    omega = 2 * math.pi * frequency
    c_unit = params["c_unit"]
    c_on = (FIXED_UNITS + code) * c_unit + params["c_f_extra"]
    c_off = (SWITCHED_UNITS - code) * c_unit
    feedback = 1j * omega * c_on + 1 / params["r_feedback"]
    total = 1j * omega * (params["c_in"] + c_off + params["c_vg"]) + feedback
    open_loop = 1 / (1 / params["a0"] + 1j * frequency / params["gbw"])
    return (1j * omega * params["c_in"] / feedback) / (1 + total / (open_loop * feedback))


def corner_frequency(params: dict[str, float], code: float = 16) -> float:
    """Upper -3 dB frequency of the model's PGA at a code."""
    target = abs(pga_gain(code, 1e3, params)) / math.sqrt(2)
    low, high = 1e3, 1e10
    if abs(pga_gain(code, high, params)) > target:
        raise BenchError("the model's PGA has no upper corner below 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(pga_gain(code, middle, params)) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_pga(gains: dict[int, float], f_closed: float, params: dict[str, float]) -> dict[str, float]:
    """Extra feedback capacitance and unity-gain frequency from the PGA's own runs."""
    if len(gains) < 2 or any(not gain > 0 for gain in gains.values()) or not f_closed > 0:
        raise BenchError(f"PGA gains {gains} or corner {f_closed} unusable")
    fitted = dict(params)
    fitted.setdefault("c_f_extra", 0.0)
    fitted.setdefault("gbw", 1e7)

    def gain_error(extra: float) -> float:
        trial = dict(fitted, c_f_extra=extra)
        return sum((20 * math.log10(abs(pga_gain(code, 1e3, trial)) / gain)) ** 2
                   for code, gain in gains.items())

    for _ in range(4):
        # Unity-gain frequency from the corner at code 16
        low, high = 1e4, 1e11
        for _ in range(200):
            middle = math.sqrt(low * high)
            if corner_frequency(dict(fitted, gbw=middle)) < f_closed:
                low = middle
            else:
                high = middle
        fitted["gbw"] = math.sqrt(low * high)

        # Extra feedback capacitance from the gains, by golden section
        low, high = -5 * params["c_unit"], 5 * params["c_unit"]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(120):
            first = high - ratio * (high - low)
            second = low + ratio * (high - low)
            if gain_error(first) < gain_error(second):
                high = second
            else:
                low = first
        fitted["c_f_extra"] = (low + high) / 2

    residuals = [20 * math.log10(abs(pga_gain(code, 1e3, fitted)) / gain) for code, gain in gains.items()]
    fitted["pga_residual_db"] = max(abs(value) for value in residuals)
    return fitted


def fit_feedback(resistance: float, current_at_075: float) -> dict[str, float]:
    """sinh law of the feedback pseudo-resistor from its small-signal value and its current at 0.75 V."""
    if not resistance > 0 or not current_at_075 > 0:
        raise BenchError(f"feedback element {resistance} Ohm, {current_at_075} A")
    linear = 0.75 / resistance
    if current_at_075 <= linear:
        return {"r_feedback": resistance, "v_feedback": 100.0}
    low, high = 1e-3, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle / resistance * math.sinh(0.75 / middle) > current_at_075:
            low = middle
        else:
            high = middle
    return {"r_feedback": resistance, "v_feedback": math.sqrt(low * high)}


def fit_noise(freq: np.ndarray, density: np.ndarray, exponents=np.arange(0.5, 2.501, 0.05),
              f_low: float = 20.0, f_high: float = 20e3) -> tuple[float, float, float]:
    """White part, flicker part at 1 Hz and its exponent of an input-referred density over the band."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.ndim != 1:
        raise BenchError("frequency and density must be 1-D arrays of the same length")
    inside = (freq >= f_low * (1 - 1e-9)) & (freq <= f_high * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise BenchError("fewer than four noise points in the band")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise BenchError("noise density is not positive and finite over the band")

    # Fit relative errors, so that every point counts alike, for each exponent on the grid
    freq = freq[inside]
    density = density[inside]
    best = None
    for exponent in exponents:
        basis = np.column_stack([1 / density, 1 / (density * freq**exponent)])
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(freq.size), rcond=None)
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        if white == 0 and flicker == 0:
            continue
        error = float(np.sum((white + flicker / freq**exponent - density) ** 2 / density**2))
        if best is None or error < best[0]:
            best = (error, float(white), float(flicker), float(exponent))
    if best is None:
        raise BenchError("no white or flicker part fits the density")
    return best[1], best[2], best[3]


# Model card

MODEL_ORDER = [
    "avdd", "a_follower", "cp_in", "cp_slope", "c_guard_core", "sub_shift", "a_dummy", "sfd_shift", "r_mm",
    "r_mm_dummy", "r_guard", "c_inj", "inj_gain", "vb_frac", "vcm_frac", "inj_lo_frac",
    "inj_hi_frac", "vth_frac", "c_in", "c_unit", "c_f_extra", "c_vg", "a0", "gbw", "comp3",
    "comp5", "knee_gain", "knee_v", "knee_width", "r_feedback", "v_feedback", "white_fe", "flicker_fe", "exponent_fe", "white_pr",
    "flicker_pr", "exponent_pr", "white_pga", "flicker_pga", "exponent_pga", "white_other",
    "flicker_other", "exponent_other", "ota_offset", "settle_t1", "settle_g_pga", "settle_pga_skew",
    "settle_g_mm", "settle_end",
]
SETTLE_NOTE = ("* settle_g_pga and settle_g_mm are 0, because the front end as built has no settle mode.")


def write_card(path: Path, params: dict[str, float], corner: str) -> None:
    lines = [
        f"* Fitted parameters of micpreamp_model at {corner}",
        "* Generated by scripts/model_bench.py from the block runs at that corner; do not edit.",
        SETTLE_NOTE,
        ".model micpreamp micpreamp_model",
    ]
    for name in MODEL_ORDER:
        if name in params:
            lines.append(f"+ {name}={params[name]:.9g}")
    path.write_text("\n".join(lines) + "\n")


def compile_model(target: Path) -> None:
    progress(f"compiling {MODEL_SOURCE.relative_to(ROOT)}")
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")


# Bench

def environment() -> dict[str, str]:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_DVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names a missing file {values[name]}")
    if not (ROOT / "build" / "cosim" / "mic_cal_cosim.so").is_file():
        raise BenchError("build/cosim/mic_cal_cosim.so is missing, run make cosim")
    return values


def fit_blocks(folder: Path, transistors: list[str],
               vdd: float) -> tuple[dict[str, float], dict[str, float], dict[str, float]]:
    """Model parameters from the follower core, the PGA and the OTA on transistors."""
    # Simulate the blocks on transistors
    follower = run_deck(build_deck("model_follower.spice", folder / "model_follower.sp", transistors, {}),
                        ["follower_gain", "sub_per_vm", "mm_per_vm", "guard_ratio", "core_pf",
                         "sub_step", "r_mm_gohm", "vb_frac", "vcm_frac", "vth_frac",
                         "inj_lo_frac", "inj_hi_frac", "mm_dc", "sub_dc", "mm_d_dc", "sf_d_dc",
                         "cp_slope_ff"])
    pga = run_deck(build_deck("model_pga.spice", folder / "model_pga.sp", transistors, {}),
                   ["gain_code_0", "gain_code_16", "gain_code_31", "f_closed_hz", "c_unit_ff",
                    "c_in_ff", "c_inj_ff", "feedback_r_gohm", "feedback_up_pa"])
    run_deck(build_deck("model_ota.spice", folder / "model_ota.sp", transistors, {}), [])
    transfer = read_table(folder / "ota_transfer.txt", 3)

    # Fit the model
    params = {"avdd": vdd}
    params.update(fit_follower({**follower, "c_inj_ff": pga["c_inj_ff"]}, vdd))
    params.update(fit_transfer(transfer[:, 0], transfer[:, 1]))
    params.update(fit_feedback(pga["feedback_r_gohm"] * 1e9, pga["feedback_up_pa"] * 1e-12))
    params.update({"c_in": pga["c_in_ff"] * 1e-15, "c_unit": pga["c_unit_ff"] * 1e-15, "c_vg": 2e-12})
    pga_fit = fit_pga({0: pga["gain_code_0"], 16: pga["gain_code_16"], 31: pga["gain_code_31"]},
                      pga["f_closed_hz"], params)
    params["c_f_extra"] = pga_fit["c_f_extra"]
    params["gbw"] = pga_fit["gbw"]
    params.update({"settle_g_pga": 0.0, "settle_g_mm": 0.0})
    return params, pga_fit, follower


def main() -> int:
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    transistors = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    progress(f"corner {corner}, avdd {vdd} V, in {folder}")

    # Fit the blocks
    params, pga_fit, follower = fit_blocks(folder, transistors, vdd)
    card = folder / "micpreamp_fitted.model"
    write_card(card, params, corner)
    osdi = folder / "micpreamp.osdi"
    compile_model(osdi)
    model_tokens = {"$MODEL_CARD": str(card), "$MODEL_OSDI": str(osdi)}

    # Calibrate the model with the logic in the loop
    header = [f".include {env['SIGNOFF_HEADER']}"]
    calibration = run_deck(build_deck("model_calibration.spice", folder / "model_calibration.sp",
                                      header, model_tokens),
                           ["code", "done_us", "vout_mvp", "offset_mv", "gain_error_db"])
    code = int(round(calibration["code"]))
    if not 0 <= code <= 31 or abs(calibration["code"] - code) > 1e-6:
        raise BenchError(f"the model's calibration kept code {calibration['code']}")
    coded = [f".param code={code}"]

    # Transistors at the calibrated code
    # The command's netlist holds the listed blocks alone, so the logic buffers of the fixture come
    # from the kit's standard-cell netlist.
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not stdcells.is_file():
        raise BenchError(f"missing {stdcells}")
    check = run_deck(build_deck("model_check.spice", folder / "model_check.sp",
                                transistors + [f".include {stdcells}"] + coded, {}),
                     ["transistor_gain", "transistor_follower", "transistor_mm_per_vm",
                      "transistor_f_low_hz"])

    # Fit the noise of each group at that code
    noise = load_noise(str(folder / "check_noise.raw"))
    densities = {name: group_power_density(noise, name, pattern)[0] for name, pattern in NOISE_GROUPS.items()}
    densities["fe_core"] = np.clip(densities["fe_core"] - densities["pseudo_r"], 0, None)
    shares = {}
    for group, key in (("fe_core", "fe"), ("pseudo_r", "pr"), ("pga", "pga"), ("other", "other")):
        white, flicker, exponent = fit_noise(noise.freq, densities[group])
        params.update({f"white_{key}": white, f"flicker_{key}": flicker, f"exponent_{key}": exponent})
        fitted = white + flicker / noise.freq**exponent
        shares[group] = (math.sqrt(band_power(noise.freq, densities[group])),
                         math.sqrt(band_power(noise.freq, fitted)))
    write_card(card, params, corner)
    transistor_noise = math.sqrt(band_power(noise.freq, noise.input_density**2))

    # Model at the calibrated code, with its fitted noise
    model = run_deck(build_deck("model_gain.spice", folder / "model_gain.sp", header + coded, model_tokens),
                     ["model_gain", "model_f_low_hz"])
    model_noise = load_noise(str(folder / "model_noise.raw"))
    model_noise_rms = math.sqrt(band_power(model_noise.freq, model_noise.input_density**2))

    # Report
    delta = 20 * math.log10(model["model_gain"] / check["transistor_gain"])
    report("gain_delta_db", delta)
    report("code", code)
    report("model_gain_db", 20 * math.log10(model["model_gain"]))
    report("transistor_gain_db", 20 * math.log10(check["transistor_gain"]))
    report("model_tone_gain_error_db", calibration["gain_error_db"])
    report("model_offset_mv", calibration["offset_mv"])
    report("follower_gain", params["a_follower"])
    report("transistor_follower_gain", check["transistor_follower"])
    report("cp_in_pf", params["cp_in"] * 1e12 + SENSOR_PAD * 1e12)
    report("cp_in_probe_pf", follower["core_pf"] + SENSOR_PAD * 1e12)
    report("cp_slope_ff_per_v", follower["cp_slope_ff"])
    report("inj_gain", params["inj_gain"])
    report("vth_frac", params["vth_frac"])
    report("a0", params["a0"])
    report("gbw_mhz", params["gbw"] / 1e6)
    report("c_f_extra_ff", params["c_f_extra"] * 1e15)
    report("pga_residual_db", pga_fit["pga_residual_db"])
    report("r_mm_gohm", params["r_mm"] / 1e9)
    report("r_feedback_gohm", params["r_feedback"] / 1e9)
    report("ota_offset_mv", params["ota_offset"] * 1e3)
    report("settle_g_pga_ns", params["settle_g_pga"] * 1e9)
    report("settle_g_mm_ns", params["settle_g_mm"] * 1e9)
    report("model_f_low_hz", model["model_f_low_hz"])
    report("transistor_f_low_hz", check["transistor_f_low_hz"])
    report("transistor_noise_uv", transistor_noise * 1e6)
    report("model_noise_uv", model_noise_rms * 1e6)
    for group, (measured, fitted) in shares.items():
        report(f"noise_{group}_uv", measured * 1e6)
        report(f"noise_{group}_fit_uv", fitted * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
