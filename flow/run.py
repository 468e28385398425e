#!/usr/bin/env python3
# Calibration logic through the stock flow

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "mic_cal"
PLATFORM = "ihp-sg13g2"

# The flow's own corner views, on the 1.2 V cells that dvdd feeds
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def report(message):
    print(f"flow: {message}", flush=True)


def run(command, log, cwd, env=None):
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return time.monotonic() - started


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def router_violations(reports, logs):
    # Take the last count that the router logged, and check the report it wrote against it
    log = read(logs / "5_2_route.log", "detailed routing log")
    logged = last_count(log, r"Number of violations = (\d+)", "violation count in the routing log")
    drc = read(reports / "5_route_drc.rpt", "router DRC report")
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if listed != logged:
        raise FlowError(f"router DRC report lists {listed} violations, its log {logged}")
    return logged


def antenna_violations(reports, logs):
    # check_antennas logs its counts and lists only the violations in its report
    log = read(logs / "5_2_route.log", "detailed routing log")
    nets = last_count(log, r"Found (\d+) net violations", "antenna net count in the routing log")
    pins = last_count(log, r"Found (\d+) pin violations", "antenna pin count in the routing log")
    listed = read(reports / "drt_antennas.log", "antenna report").strip()
    if bool(listed) != bool(nets or pins):
        raise FlowError(f"antenna report disagrees with its log ({nets} nets, {pins} pins)")
    return max(nets, pins)


def density_rules(deck):
    # Rules that the deck guards with its density switch
    text = read(deck, "KLayout rule deck")
    blocks = re.findall(r"^if \$densityRules\s*\n(.*?)^end\s*$", text, re.DOTALL | re.MULTILINE)
    names = {name for block in blocks for name in re.findall(r'output\("([^"]+)"', block)}
    if not names:
        raise FlowError(f"no density rules found in {deck}")
    return names


def layout_violations(reports, logs, deck):
    # Count every item of KLayout's report database
    path = reports / "6_drc.lyrdb"
    read(path, "KLayout DRC report")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report does not parse: {error}")
    items = database.find("items")
    categories = database.find("categories")
    if items is None or categories is None or len(categories) == 0:
        raise FlowError("KLayout DRC report has no rule categories or no item list")
    rules = {(category.findtext("name") or "").strip("'") for category in categories}
    log = read(logs / "6_drc.log", "KLayout DRC log")
    logged = last_count(log, r"Number of DRC errors: (\d+)", "error count in the KLayout DRC log")
    if logged != len(items.findall("item")):
        raise FlowError(f"KLayout DRC log counts {logged} errors, its report {len(items)}")

    # Leave the chip's density rules to the chip
    # They hold over the whole die or 800 um windows, and the kit's filler fills only inside the
    # chip's seal ring, so a block cannot meet them alone.
    density = density_rules(deck)
    counted = {}
    chip = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise FlowError(f"KLayout DRC item of unknown rule '{rule}'")
        target = chip if rule in density else counted
        target[rule] = target.get(rule, 0) + 1
    return counted, chip, len(rules)


def timing(corner, lib, results, work, sta):
    env = dict(os.environ)
    env.update({
        "TIMING_CORNER": corner,
        "TIMING_LIBERTY": str(lib),
        "TIMING_NETLIST": str(results / "6_final.v"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(FLOW_DIR / "constraint.sdc"),
        "TIMING_REPORT": str(work / f"timing_{corner}.rpt"),
    })
    for name in ("TIMING_LIBERTY", "TIMING_NETLIST", "TIMING_SPEF"):
        read(Path(env[name]), name.lower().replace("_", " "))
    log = work / f"timing_{corner}.log"
    run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "timing.tcl")],
        log, work, env)
    text = read(log, f"{corner} timing log")
    for marker in ("timing check_setup end", "timing annotation end", f"timing worst hold {corner}:"):
        if marker not in text:
            raise FlowError(f"{corner} timing stopped before '{marker}', see {log}")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"{corner} timing reports an error, see {log}")

    # Constraints and annotation must be clean
    setup_check = text.split("timing check_setup begin")[1].split("timing check_setup end")[0]
    if setup_check.strip():
        raise FlowError(f"{corner} check_setup is not clean, see {log}")
    annotation = text.split("timing annotation begin")[1].split("timing annotation end")[0]
    counts = re.findall(r"Found (\d+) (?:partially )?unannotated drivers", annotation)
    if len(counts) != 2:
        raise FlowError(f"{corner} annotation report not recognised, see {log}")
    listed = [line.strip() for line in annotation.splitlines()
              if line.strip() and not line.startswith("Found")]
    if len(listed) != int(counts[0]) + int(counts[1]):
        raise FlowError(f"{corner} annotation report lists {len(listed)} drivers, counts {counts}")
    open_outputs = set(re.findall(r"^timing open output: (\S+)", text, re.MULTILINE))
    missing = [pin for pin in listed if pin not in open_outputs]
    if missing:
        raise FlowError(f"{corner} drivers without parasitics: {' '.join(missing)}")

    # Every register and the clock gate must be timed
    registers = re.search(r"timing registers: (\d+) flip-flops, (\d+) latches", text)
    gating = re.search(r"timing gating checks: (\d+)", text)
    untimed = re.search(r"timing untimed checks: (\d+)", text)
    if not (registers and gating and untimed):
        raise FlowError(f"{corner} coverage lines missing, see {log}")
    if int(registers[1]) == 0 or int(gating[1]) == 0 or int(untimed[1]) != 0:
        raise FlowError(f"{corner} leaves checks out: {registers[0]}, {gating[0]}, {untimed[0]}")

    # Slack out of Liberty's table range is an extrapolation
    electrical = re.search(r"timing electrical: (\d+) slew, (\d+) capacitance, (\d+) fanout", text)
    if not electrical:
        raise FlowError(f"{corner} electrical counts missing, see {log}")
    if any(int(count) for count in electrical.groups()):
        raise FlowError(f"{corner} has slew, capacitance or fanout violations: {electrical[0]}")

    setup = float(re.search(rf"timing worst setup {corner}: (\S+)", text)[1])
    hold = float(re.search(rf"timing worst hold {corner}: (\S+)", text)[1])
    report(f"{corner}: {registers[1]} flip-flops, {registers[2]} latches, {gating[1]} gating "
           f"checks, worst setup {setup:.3f} ns, worst hold {hold:.3f} ns")
    return min(setup, hold)


def main():
    parser = argparse.ArgumentParser(description="Route mic_cal and judge its violations and slack")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="folder for the flow's results, logs and reports (under build/)")
    parser.add_argument("--cores", type=int, default=2, help="threads for the flow's tools")
    arguments = parser.parse_args()

    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("sta is not on the PATH")

    # Start from an empty work folder
    work = Path(arguments.work).resolve()
    if ROOT / "build" not in work.parents:
        raise FlowError(f"work folder must lie under {ROOT / 'build'}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow and its layout DRC
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={arguments.cores}"]
    report(f"synthesis to final report in {work}")
    seconds = run(make + ["finish"], work / "make_finish.log", work)
    report(f"routed in {seconds:.0f} s")
    seconds = run(make + ["drc"], work / "make_drc.log", work)
    report(f"KLayout DRC in {seconds:.0f} s")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Count the violations
    routed = router_violations(reports, logs)
    antennas = antenna_violations(reports, logs)
    deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    layout, chip, rules = layout_violations(reports, logs, deck)
    report(f"router {routed}, antennas {antennas}, KLayout {sum(layout.values())} over {rules} rules")
    for rule, count in sorted(layout.items()):
        report(f"KLayout {rule}: {count}")
    if chip:
        report(f"chip density rules, not counted: {', '.join(sorted(chip))}")
    violations = routed + antennas + sum(layout.values())

    # Time each corner alone
    report("timing 6_final.v on the flow's OpenRCX parasitics (6_final.spef), derated by 5%")
    platform_lib = Path(flow_home) / "platforms" / PLATFORM / "lib"
    slack = {}
    for corner, lib in CORNERS.items():
        slack[corner] = timing(corner, platform_lib / lib, results, work, sta)

    report(f"done in {time.monotonic() - started:.0f} s")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
