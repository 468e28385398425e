# Count the calibration runs that stop

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/micpreamp.toml"
SETS = {
    "samples": ("calibration", ["--corner", "typical", "--samples", "30", "--at", "cpar=1.0"]),
    "sound": ("calibration_sound", ["--corner", "typical,slow_cold", "--samples", "0",
                                    "--at", "sound=10,-10"]),
}
STOP = re.compile(r"Timestep too small.*?time\s*=\s*([0-9.eE+-]+)", re.I)
FIGURE = re.compile(r"^(code|gain_error_db|offset_mv)\s*=\s*(\S+)", re.M)


def read_run(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"edge_stops: {folder} has no run.log")
    text = log.read_text(errors="replace")
    seconds = log.stat().st_mtime - (folder / "run.sp").stat().st_mtime
    figures = dict(FIGURE.findall(text))
    stop = STOP.search(text)
    if not stop and "gain_error_db" not in figures:
        raise SystemExit(f"edge_stops: {folder.name} neither finished nor stopped; read {log}")
    return {
        "name": folder.name,
        "stop_us": float(stop.group(1)) * 1e6 if stop else None,
        "rollbacks": text.count("XSPICE time is behind vtime"),
        "seconds": seconds,
        "code": "" if stop else figures.get("code", ""),
        "gain_error_db": "" if stop else figures.get("gain_error_db", ""),
    }


def run_set(name, jobs, simulate=True):
    # Run the set through the sign-off's own simulation command
    bench, conditions = SETS[name]
    command = ["signoff", "sim", CONFIG, bench, *conditions, "-j", str(jobs)]
    if simulate:
        print(f"edge_stops: {' '.join(command)}", flush=True)
        subprocess.run(command, check=False)

    runs = Path(f"build/signoff/micpreamp.sim.{bench}/spec/{bench}")
    if not runs.is_dir():
        raise SystemExit(f"edge_stops: no run folder {runs}")
    folders = sorted((path for path in runs.iterdir() if path.is_dir()),
                     key=lambda path: [int(part) if part.isdigit() else part
                                       for part in re.split(r"(\d+)", path.name)])
    if not folders:
        raise SystemExit(f"edge_stops: no run folders under {runs}")
    return [read_run(folder) for folder in folders]


def main():
    parser = argparse.ArgumentParser(description="Count the calibration runs that stop")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--sets", default="samples,sound")
    parser.add_argument("--out", default="build/edge_stops/summary.md")
    parser.add_argument("--count-only", action="store_true",
                        help="count the runs of the last simulation without running the set again")
    args = parser.parse_args()

    lines = ["| Run | Stop (us) | Rollbacks | Seconds | Code | Gain error (dB) |",
             "|---|---|---|---|---|---|"]
    stopped = total = 0
    for name in args.sets.split(","):
        if name not in SETS:
            raise SystemExit(f"edge_stops: unknown set {name}")
        for run in run_set(name, args.jobs, not args.count_only):
            total += 1
            stopped += run["stop_us"] is not None
            stop = f"{run['stop_us']:.3f}" if run["stop_us"] is not None else ""
            lines.append(f"| {run['name']} | {stop} | {run['rollbacks']} | {run['seconds']:.0f} | "
                         f"{run['code']} | {run['gain_error_db']} |")

    # Report the count
    lines.append("")
    lines.append(f"Stopped: {stopped} of {total} runs")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"edge_stops: wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
