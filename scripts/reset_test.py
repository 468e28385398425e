# Reset test of the calibration logic in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mic_cal_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)
SUMMARY = re.compile(r"^reset_tb: (\d+) samples, (\d+) calibrations finished$", re.M)
CALIBRATIONS = 2


def fail(message):
    print(f"reset_test: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH, so the reset test cannot run")
    return path


def read_figure(text):
    """Return the unknown output count that a finished run printed."""
    figures = FIGURE.findall(text)
    if len(figures) != 1:
        raise ValueError(f"expected one 'unknown_outputs = N' line, found {len(figures)}")
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise ValueError("the run printed no sample summary, so it did not reach its end")
    samples, calibrations = (int(value) for value in summary[0])
    unknown = int(figures[0])
    if samples == 0:
        raise ValueError("the run sampled no output")
    if calibrations != CALIBRATIONS and unknown == 0:
        raise ValueError(f"only {calibrations} of {CALIBRATIONS} calibrations finished with every "
                         "output known, so the test did not reach the states that it samples")
    return unknown


def main():
    parser = argparse.ArgumentParser(description="Reset test of the calibration logic in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "mic_cal.sv")
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    args = parser.parse_args()
    args.build = args.build.resolve()

    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in (args.rtl, BENCH):
        if not source.is_file():
            fail(f"{source} is missing")

    # Compile the logic and its testbench
    # mic_cal has no delays, so the default time unit that it gets beside the testbench is harmless.
    args.build.mkdir(parents=True, exist_ok=True)
    image = args.build / "mic_cal_reset_tb.vvp"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "mic_cal_reset_tb",
               "-o", str(image), str(args.rtl), str(BENCH)]
    print(f"reset_test: {' '.join(command)}", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="", flush=True)
    if compiled.returncode != 0 or not image.is_file():
        fail(f"iverilog failed with exit code {compiled.returncode}")

    # Run the testbench
    command = [vvp, "-n", str(image)]
    print(f"reset_test: {' '.join(command)}", flush=True)
    run = subprocess.run(command, capture_output=True, text=True, cwd=args.build)
    (args.build / "reset_test.log").write_text(run.stdout + run.stderr)
    for line in (run.stdout + run.stderr).splitlines():
        if line.strip() and not FIGURE.match(line):
            print(line, flush=True)
    if run.returncode != 0:
        fail(f"vvp failed with exit code {run.returncode}")

    # Print the figure only from a run that reached its end
    try:
        unknown = read_figure(run.stdout)
    except ValueError as error:
        fail(str(error))
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    main()
