# Self-checking bench of the calibration logic around the front-end model

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import logic_checks as checks  # noqa: E402
from measure.rawfile import RawFileError, read_plot  # noqa: E402

MODEL = ROOT / "model" / "micpreamp.va"
LIBRARY = ROOT / "build" / "cosim" / "mic_cal_cosim.so"
LIBRARY_SOURCES = (ROOT / "rtl" / "mic_cal.sv", ROOT / "cosim" / "mic_cal_cosim.v")

# Best codes that the spread of gains aims at, and the factors that put a gain beyond the range
TARGET_CODES = (1, 6, 11, 16, 21, 26, 30)
BELOW_RANGE = 0.7
ABOVE_RANGE = 1.4

# Reset timing, in the low phase of the clock, whose rising edges fall at 0.5 us past each us
RELEASE = 10.2e-6
# Pulses land in the strobe of the second trial, just after the decision edge of the fourth, and
# 100 us into the settle mode, which the reset must clear until the next cal_done
PULSES = {"reset_in_strobe": (16, checks.PRESET_CYCLES + checks.TRIAL_CYCLES + 12),
          "reset_after_decision": (26, checks.PRESET_CYCLES + 3 * checks.TRIAL_CYCLES
                                + checks.DECIDE + 1),
          "reset_in_settle": (21, checks.DONE_COUNT + 100)}
PULSE_WIDTH = 4e-6
TAIL = 10e-6

TRIAL_LINE = re.compile(r"^trial code (\d+) step (\S+) cmp (\S+)\s*$", re.M)
THRESHOLD_LINE = re.compile(r"^threshold (\S+) cmp from (\S+) to (\S+)\s*$", re.M)
TROUBLE = re.compile(r"error|fail|timestep too small|transient op started|"
                     r"xspice time is behind|not found|no such vector", re.I)


class BenchError(Exception):
    """A simulation failed or a figure that the checks need is missing."""


def say(message):
    print(f"logic: {message}", flush=True)


def set_params(text, values):
    """Give the deck's .param entries the values of one case."""
    lines = text.splitlines()
    found = dict.fromkeys(values, 0)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        fields = line.split()
        for position, field in enumerate(fields[1:], start=1):
            name = field.split("=", 1)[0]
            if name in values:
                fields[position] = f"{name}={values[name]:.9g}"
                found[name] += 1
        lines[index] = " ".join(fields)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise BenchError(f"the deck sets {', '.join(missing)} in no .param line or in several")
    return "\n".join(lines) + "\n"


class Simulator:
    def __init__(self, work, library, osdi, dvdd, vdd):
        self.work = work
        self.library = library
        self.osdi = osdi
        self.dvdd = dvdd
        self.vdd = vdd
        self.runs = 0
        self.seconds = 0.0

    def run(self, deck, case, values):
        folder = self.work / case
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # Write the case deck beside its own copy of the model
        text = (ROOT / "benches" / deck).read_text()
        text = text.replace("$ROOT/build/cosim/mic_cal_cosim.so", str(self.library))
        text = text.replace("$ROOT", str(ROOT))
        text = set_params(text, {"dvdd": self.dvdd, "vdd": self.vdd, **values})
        (folder / deck).write_text(text)
        shutil.copy(self.osdi, folder / self.osdi.name)

        # Run ngspice on one thread
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.seconds += time.monotonic() - started
        self.runs += 1
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {case}; "
                             f"read {folder}/run.log")
        trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
        if trouble:
            raise BenchError(f"ngspice reported trouble on {case} ({trouble[0].strip()}); "
                             f"read {folder}/run.log")
        return folder, log


def measure_threshold(simulator):
    """Step at which the model's comparator flips, at code 16 and nominal gain."""
    folder, log = simulator.run("logic_threshold.spice", "threshold", {})
    lines = THRESHOLD_LINE.findall(log)
    if len(lines) != 1:
        raise BenchError(f"the threshold run printed {len(lines)} threshold lines; "
                         f"read {folder}/run.log")
    threshold, start, end = (float(value) for value in lines[0])
    if not (start < 0.3 < 0.7 < end or end < 0.3 < 0.7 < start):
        raise BenchError(f"cmp went from {start:.2f} to {end:.2f} of dvdd under the ramp, so the "
                         "ramp did not cross the threshold once")
    if not math.isfinite(threshold) or threshold <= 0:
        raise BenchError(f"the threshold run gave {threshold} V")
    return threshold


def measure_steps(simulator, case, gain_scale, threshold):
    """Injected output step and the model's decision at every fixed code."""
    folder, log = simulator.run("logic_codes.spice", case, {"gain_scale": gain_scale})
    steps, decisions = {}, {}
    for code, step, ratio in TRIAL_LINE.findall(log):
        steps[int(code)] = float(step)
        decisions[int(code)] = float(ratio)
    if sorted(steps) != list(range(checks.LAST_CODE + 1)):
        raise BenchError(f"the fixed-code run {case} did not print every code; "
                         f"read {folder}/run.log")

    # The decisions must agree with the measured threshold wherever the step is clear of it
    for code, step in steps.items():
        if abs(step - threshold) > 0.01 * threshold:
            if (decisions[code] > 0.5) != (step > threshold):
                raise BenchError(f"{case}: at code {code} the step {step:.4f} V and the decision "
                                 f"{decisions[code]:.2f} of dvdd disagree with the threshold "
                                 f"{threshold:.4f} V")
    return steps


def read_waves(folder, dvdd):
    try:
        plot = read_plot(folder / "logic.raw", "transient")
        names = ["clk", "cmp", *checks.OUTPUTS]
        signals = {name: plot.vector(f"v({name})") for name in names}
        signals["settle"] = plot.vector("v(nfront#settle)")
    except RawFileError as error:
        raise BenchError(str(error)) from error
    return checks.Waves(plot.axis, signals, dvdd)


def judge(results, name, problems):
    results.append((name, problems))


def run_case(simulator, case, gain_scale, pulse=None):
    """Calibrate once through the logic and judge the run, with reset pulsed at a count."""
    values = {"gain_scale": gain_scale, "release": RELEASE}
    start = RELEASE
    if pulse:
        pulse_at = RELEASE + (pulse - 0.4) * 1e-6
        start = pulse_at + PULSE_WIDTH + 10e-9
        values.update(pulse_at=pulse_at, pulse_width=PULSE_WIDTH)
    else:
        values["pulse_at"] = 0
    stop = start + (checks.DONE_COUNT + checks.WRAP_WATCH) * 1e-6 + TAIL
    values["stop"] = stop
    folder, _ = simulator.run("logic.spice", case, values)
    waves = read_waves(folder, simulator.dvdd)
    end = float(waves.time[-1])
    if end < stop * (1 - 1e-9):
        raise BenchError(f"{case} ended at {end * 1e6:.3f} us, before {stop * 1e6:.3f} us")

    results = []
    judge(results, "reset", checks.check_reset_state(waves, [1e-6, RELEASE - 0.1e-6]))
    if pulse:
        # Judge the search up to the pulse, and the outputs held by it
        before = checks.calibration(waves, RELEASE, pulse_at)
        judge(results, "before the pulse", checks.check_sequence(before))
        judge(results, "in the pulse", checks.check_reset_state(
            waves, [pulse_at + 0.2e-6, pulse_at + 0.5 * PULSE_WIDTH, start - 0.1e-6]))
        done_at = checks.done_time(waves, RELEASE)
        if done_at is not None and done_at < pulse_at:
            judge(results, "settle mode", checks.check_settle(
                waves.time, waves.signal("settle"), done_at, pulse_at, checks.done_time(waves, start)))

    run = checks.calibration(waves, start, end)
    judge(results, "sequence", checks.check_sequence(run))
    judge(results, "overlap", checks.check_overlap(waves, 0, end))
    judge(results, "decisions", checks.check_decisions(run))
    judge(results, "done", checks.check_done(waves, run, end))
    return checks.final_code(waves, end), results


def report(case, gain_scale, kept, results, note):
    failed = sum(1 for _, problems in results if problems)
    summary = ", ".join(f"{name} {'failed' if problems else 'ok'}" for name, problems in results)
    say(f"case {case}: gain_scale {gain_scale:.4f}, {note}, kept {kept}: {summary}")
    for name, problems in results:
        for problem in problems[:3]:
            say(f"  {name}: {problem}")
        if len(problems) > 3:
            say(f"  {name}: {len(problems) - 3} more")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of the calibration logic")
    parser.add_argument("--library", type=Path, default=LIBRARY,
                        help="d_cosim library of the logic (default: the one of make cosim)")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    dvdd = float(os.environ.get("SIGNOFF_DVDD", 1.2))
    vdd = float(os.environ.get("SIGNOFF_VDD", 3.3))
    began = time.monotonic()

    # Check the tools and inputs
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing")
    if not args.library.is_file():
        raise BenchError(f"{args.library} is missing; run make cosim")
    if args.library == LIBRARY:
        stale = [source.name for source in LIBRARY_SOURCES
                 if source.stat().st_mtime > args.library.stat().st_mtime]
        if stale:
            raise BenchError(f"{args.library} is older than {', '.join(stale)}; run make cosim")

    # Compile the model
    args.work.mkdir(parents=True, exist_ok=True)
    osdi = args.work / "micpreamp.osdi"
    osdi.unlink(missing_ok=True)
    compiled = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True,
                              text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL}:\n{compiled.stdout}{compiled.stderr}")
    say(f"model compiled into {osdi}, dvdd {dvdd} V, avdd {vdd} V")
    simulator = Simulator(args.work, args.library.resolve(), osdi, dvdd, vdd)

    # Find the threshold and the steps at nominal gain
    threshold = measure_threshold(simulator)
    say(f"threshold {threshold:.4f} V, from the model's decision under a ramp at code 16")
    nominal = measure_steps(simulator, "codes_nominal", 1.0, threshold)
    if min(nominal.values()) <= 0:
        raise BenchError("a step at nominal gain is not positive")
    say(f"steps at nominal gain: {nominal[0]:.4f} V at code 0 to {nominal[31]:.4f} V at code 31")

    # Spread the gains over the trim range, and beyond each end
    # Each gain puts its target's step a third of a code step above the threshold, clear of the
    # comparator's smooth transition on both sides.
    cases = []
    for target in TARGET_CODES:
        ratio = nominal[target] / nominal[target + 1]
        cases.append((f"code_{target}", threshold / nominal[target] * ratio ** (1 / 3), "spread"))
    cases.append(("below_range", BELOW_RANGE * threshold / nominal[0], "below"))
    cases.append(("above_range", ABOVE_RANGE * threshold / nominal[checks.LAST_CODE], "above"))

    failures = 0
    kept_codes = {}
    for case, gain_scale, kind in cases:
        steps = measure_steps(simulator, f"codes_{case}", gain_scale, threshold)
        if kind == "spread":
            want = checks.best_code(steps, threshold)
            note = f"best code {want}"
        elif kind == "below":
            if max(steps.values()) >= threshold:
                raise BenchError(f"{case}: a step reaches the threshold, so the gain is in range")
            want, note = 0, "every step below the threshold, expected code 0"
        else:
            if min(steps.values()) <= threshold:
                raise BenchError(f"{case}: a step stays below the threshold, "
                                 "so the gain is in range")
            want, note = checks.LAST_CODE, "every step above the threshold, expected code 31"

        kept, results = run_case(simulator, case, gain_scale)
        kept_codes[case] = kept
        if kind == "spread":
            wrong = kept is None or abs(kept - want) > 1
            judge(results, "result", [f"kept {kept}, best {want}"] if wrong else [])
        else:
            judge(results, "result", [f"kept {kept}, expected {want}"] if kept != want else [])
        failures += report(case, gain_scale, kept, results, note)

    # Pulse reset in the middle of a search and calibrate again
    for case, (target, count) in PULSES.items():
        gain_scale = cases[TARGET_CODES.index(target)][1]
        reference = kept_codes[f"code_{target}"]
        kept, results = run_case(simulator, case, gain_scale, pulse=count)
        judge(results, "restart", [] if kept == reference and kept is not None
              else [f"kept {kept}, {reference} without the pulse"])
        failures += report(case, gain_scale, kept, results,
                           f"reset pulsed at count {count}")

    say(f"{simulator.runs} ngspice runs in {simulator.seconds:.0f} s, "
        f"{time.monotonic() - began:.0f} s in all")
    print(f"failures = {failures}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, checks.CheckError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        raise SystemExit(1)
