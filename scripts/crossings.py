#!/usr/bin/env python3
"""Front end at the range crossings."""

import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/micpreamp.toml"
RESULTS = ROOT / "build" / "crossings"
SOURCES = ["circuit", "benches", "signoff", "layout", "rtl", "cosim"]

# Shortest bench of each block, with the conditions it runs at
# Calibration at nominal parasitics, without its mismatch samples
CALIBRATION = ["--at", "cpar=1.0", "--samples", "0"]
BENCHES = [
    ("calibration", "comparator, ladder, shifters", CALIBRATION),
    ("path", "bias, whole path", ["--at", "cpar=1.0"]),
    ("stability", "pga", ["--at", "code=0,31"]),
    ("response", "pga", ["--at", "code=0,31"]),
    ("array", "pga", []),
    ("pseudo_r", "fe_core", []),
    ("boost", "fe_core", []),
]

# Power-up variants of the calibration, at typical and at the crossing where each is hardest
# The pump ramps over 6 ms, the settling time of the bias loop of a MEMS microphone in "A 50 uW
# biasing feedback loop with 6 ms settling time for a MEMS microphone with digital output"
# (ISSCC 2012), so bp still rises for milliseconds after the search.
VARIANTS = [
    ("calibration_dvdd_first", "calibration", "shifters, comparator, ladder",
     [*CALIBRATION, "--at", "avdd_delay=110u"], ["typical", "ss_cold_high_avdd"]),
    ("calibration_pol_ramp", "calibration", "fe_core, comparator",
     [*CALIBRATION, "--at", "pol_ramp=6m"], ["typical", "ss_hot_low_supply"]),
]

# Lines of an ngspice log that say why a run stopped
STOP_PATTERN = re.compile(
    r"\berror\b|too small|transient op started|aborted|could not|\bnan\b", re.IGNORECASE)

# Sound rows, whose bench the crossings leave out
LEFT_OUT = {"gain_calibrated_sound", "offset_after_sound"}

BEGIN_MARK = "<!-- begin generated results -->"
END_MARK = "<!-- end generated results -->"


def load_config(path=CONFIG):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def corners(path=CONFIG):
    config = load_config(path)
    found = corners(config["include"]) if "include" in config else []
    return found + config.get("corner", [])


def case_list():
    crossings = [corner["name"] for corner in load_config().get("corner", [])]
    for name, blocks, extra in BENCHES:
        yield name, name, blocks, extra, crossings
    yield from VARIANTS


def cases():
    for name, _, blocks, extra, names in case_list():
        for corner in names:
            yield corner, name, blocks, extra


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    # Keep leading blanks, because a status line starts with its two state columns.
    return done.stdout.rstrip()


def read_table(path):
    rows = []
    if not path.exists():
        return rows
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        about, limit, worst, unit, where, least, greatest, status = cells
        rows.append({"about": about, "limit": limit, "worst": worst, "unit": unit,
                     "where": where, "status": status})
    return rows


def row_names():
    names = {}
    for path in ["signoff/micpreamp.limits.toml", "signoff/micpreamp.toml"]:
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec["about"]] = spec["name"]
    return names


def fallback_runs(out):
    return [log.parent.name for log in sorted(out.glob("spec/*/*/run.log"))
            if "Transient op started" in log.read_text(errors="replace")]


def stop_messages(out, sim_output):
    messages = []

    # Take the first line of each run log that says why it stopped
    for log in sorted(out.glob("spec/*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if STOP_PATTERN.search(line) and "vmax" not in line and "Warning" not in line:
                messages.append(f"{log.parent.name}: {line.strip()}")
                break

    # Fall back on the tool's own lines, for a run that left no log
    if not messages:
        for line in sim_output.splitlines():
            if line.startswith("row "):
                continue
            if ": ngspice" in line or "gave no value" in line or "timed out" in line:
                messages.append(line.strip())
    return messages


def collect(out, output, returncode):
    names = row_names()
    rows = read_table(out / "spec" / "table.md")
    for row in rows:
        row["name"] = names.get(row["about"], row["about"])
    rows = [row for row in rows if row["name"] not in LEFT_OUT]

    # Count a run as stopped when a row has no value, not when a row is missed
    fallbacks = fallback_runs(out)
    gave_none = any(": ngspice" in line or "gave no value" in line for line in output.splitlines())
    stopped = (not rows or gave_none or bool(fallbacks)
               or any(row["status"] == "not measured" for row in rows))
    messages = stop_messages(out, output) if stopped else []
    messages += [f"{name}: Transient op started" for name in fallbacks]
    if not rows:
        messages.insert(0, f"no row was judged, signoff sim exited with {returncode}")

    # Keep the tool's line of figures for each run
    printed = [line.strip() for line in output.splitlines()
               if re.match(r"\S+ \S+.*: \w+=", line) and not line.startswith("row ")]

    # Record where the circuits stood
    return {
        "commit": git("rev-parse", "--short", "HEAD"),
        "circuits": git("log", "-1", "--format=%h", "--", "circuit", "layout", "rtl", "cosim"),
        "benches": git("log", "-1", "--format=%h", "--", "benches"),
        "uncommitted": git("status", "--porcelain", "--", *SOURCES).splitlines(),
        "exit": returncode,
        "stopped": stopped,
        "messages": messages,
        "printed": printed,
        "rows": rows,
    }


def run_case(case):
    corner, name = case.split("/")
    bench, extra = next((bench, arguments) for label, bench, _, arguments, _ in case_list()
                        if label == name)
    out = RESULTS / corner / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT)), *extra]
    print(f"crossings: {name} at {corner} started", flush=True)

    # Run the bench
    # signoff empties the folder first, so the log is written after the run.
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    output = done.stdout + done.stderr
    (out / "sim.log").write_text(output)

    result = collect(out, output, done.returncode)
    result.update(corner=corner, bench=name, command=" ".join(command), seconds=round(seconds))
    (out / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    state = "STOPPED" if result["stopped"] else "finished"
    print(f"crossings: {name} at {corner} {state} in {seconds:.0f} s", flush=True)


def verdict(row, stopped):
    status = row["status"]
    if status == "not measured":
        return "stopped, no value"
    if status.startswith("met"):
        word = "met"
    elif status.startswith("missed"):
        word = "missed"
    else:
        return status
    if "stretch" in status:
        word += " (stretch)"
    if stopped:
        word += ", where a run finished"
    return word


def load_results():
    results = []
    for corner, bench, blocks, extra in cases():
        path = RESULTS / corner / bench / "result.json"
        if path.exists():
            result = json.loads(path.read_text())
        else:
            result = {"corner": corner, "bench": bench, "stopped": True, "rows": [],
                      "messages": ["not run"], "commit": "", "uncommitted": [], "seconds": 0}
        result["blocks"] = blocks
        result["rows"] = [row for row in result["rows"] if row.get("name") not in LEFT_OUT]
        results.append(result)
    return results


def corner_table():
    used = {corner for corner, _, _, _ in cases()}
    lines = ["| Corner | MOS | avdd (V) | dvdd (V) | Temperature (C) | res | cap |",
             "|---|---|---|---|---|---|---|"]
    for corner in [corner for corner in corners() if corner["name"] in used]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} "
                     f"| {corner['params']['dvdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    return lines


def results_table(results):
    lines = ["| Case | Corner | Row | Figure | Limit | Where worst | Met or missed |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        if not result["rows"]:
            state = "not run" if result["messages"] == ["not run"] else "stopped, no value"
            lines.append(f"| {result['bench']} | {result['corner']} | | | | | {state} |")
        for row in result["rows"]:
            figure = f"{row['worst']} {row['unit']}".strip() if row["worst"] else ""
            where = row["where"].replace(result["corner"], "").strip()
            lines.append(f"| {result['bench']} | {result['corner']} | {row['name']} | {figure} "
                         f"| {row['limit']} | {where} | {verdict(row, result['stopped'])} |")
    return lines


def failures(results):
    found = []
    for result in results:
        missed = [row for row in result["rows"]
                  if verdict(row, result["stopped"]).startswith("missed")
                  and "stretch" not in row["status"]]
        if result["stopped"] or missed:
            found.append((result, missed))
    return found


def failure_lines(results):
    lines = []
    for result, missed in failures(results):
        what = "stopped" if result["stopped"] else "missed"
        lines.append(f"- {result['bench']} at {result['corner']} ({result['blocks']}), {what}:")
        for row in missed:
            lines.append(f"  {row['name']} is {row['worst']} {row['unit']} against {row['limit']}.")
        for message in result["messages"] or result.get("printed", []):
            lines.append(f"  `{message}`")
    return lines or ["Every run finished and met its rows."]


def changed_path(line):
    # Records written before the status kept its leading blank lost the first column.
    return line.split(maxsplit=1)[-1]


def provenance(results):
    commits = sorted({result["commit"] for result in results if result["commit"]})
    circuits = sorted({result["circuits"] for result in results if result.get("circuits")})
    benches = sorted({result["benches"] for result in results if result.get("benches")})
    changed = sorted({changed_path(line) for result in results for line in result["uncommitted"]})
    seconds = sum(result["seconds"] for result in results)
    text = (f"The runs were made on commit {', '.join(commits) or 'none'}. Its circuits, layout"
            f" script and calibration logic were last changed in commit"
            f" {', '.join(circuits) or 'none'}, and its testbenches in commit"
            f" {', '.join(benches) or 'none'}."
            f" The runs took {seconds / 60:.0f} minutes of simulation in all.")
    if changed:
        text += " The working tree held uncommitted changes in " + ", ".join(
            f"`{path}`" for path in changed) + "."
    return text


def summarise(document):
    results = load_results()
    table = results_table(results)
    print("\n".join(table))
    found = failures(results)
    print(f"crossings: {len(results)} runs, {sum(r['stopped'] for r in results)} stopped, "
          f"{len(found)} stopped or missed a row")

    # Rewrite the generated part of the document
    if document:
        path = ROOT / document
        text = path.read_text()
        head, rest = text.split(BEGIN_MARK)
        _, tail = rest.split(END_MARK)
        generated = [
            BEGIN_MARK,
            "Generated by `python3 scripts/crossings.py summary` from the runs in build/crossings,",
            "which `make crossings` made with the `signoff sim` commands given above.",
            "",
            provenance(results),
            "",
            "### Corners",
            "",
            *corner_table(),
            "",
            "### Rows",
            "",
            *table,
            "",
            "### Stops and misses",
            "",
            *failure_lines(results),
            END_MARK,
        ]
        path.write_text(head + "\n".join(generated) + tail)
        print(f"crossings: wrote {document}")
    return 1 if found else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("list", help="print the cases as CORNER/CASE")
    run = commands.add_parser("run", help="run one case")
    run.add_argument("case", help="CORNER/CASE")
    summary = commands.add_parser("summary", help="print the table and update the document")
    summary.add_argument("--doc", help="document whose generated part is rewritten")
    arguments = parser.parse_args()

    if arguments.command == "list":
        print(" ".join(f"{corner}/{name}" for corner, name, _, _ in cases()))
        return 0
    if arguments.command == "run":
        run_case(arguments.case)
        return 0
    return summarise(arguments.doc)


if __name__ == "__main__":
    sys.exit(main())
