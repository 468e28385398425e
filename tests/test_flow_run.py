"""Flow report parsing tests"""

import stat
import textwrap
from pathlib import Path

import pytest

from flow import run

DECK = textwrap.dedent("""\
    -> do
        Metal1.ext_width(0.16.um)
    end.().output("M1.a", "Min. Metal1 width = 0.16")
    if $densityRules
    \t-> do
    \t    M1_density.ext_without_density(0.35 .. 0.6, 'll')
    \tend.().output("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0")
    end
    """)

CLEAN_TIMING = textwrap.dedent("""\
    timing check_setup begin
    timing check_setup end
    timing annotation begin
    Found 1 unannotated drivers.
     clkload0/Y
    Found 0 partially unannotated drivers.
    timing annotation end
    timing open output: clkload0/Y
    timing registers: 19 flip-flops, 1 latches
    timing gating check: _110_/B setup 499.131 ns hold 0.474 ns
    timing gating checks: 1
    timing untimed checks: 0
    timing electrical: 0 slew, 0 capacitance, 0 fanout
    timing worst setup slow: 499.1308
    timing worst hold slow: 0.3734
    """)


def folders(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    return reports, logs


def route_log(logs, violations, antennas=0):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in violations]
    lines += [f"[INFO ANT-0002] Found {antennas} net violations.",
              f"[INFO ANT-0001] Found {antennas} pin violations."]
    (logs / "5_2_route.log").write_text("\n".join(lines) + "\n")


def drc_database(path, items):
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in ("M1.a", "M1.j/k"))
    entries = "".join(f"<item><category>'{rule}'</category></item>" for rule in items)
    path.write_text(f"<report-database><categories>{categories}</categories>"
                    f"<items>{entries}</items></report-database>")


def test_router_count_is_the_last_one_logged(tmp_path):
    print("checking the router's final count against its empty report")
    reports, logs = folders(tmp_path)
    route_log(logs, [2, 1, 0])
    (reports / "5_route_drc.rpt").write_text("")
    assert run.router_violations(reports, logs) == 0


def test_router_report_must_agree_with_its_log(tmp_path):
    print("checking that a listed violation against a clean log fails")
    reports, logs = folders(tmp_path)
    route_log(logs, [0])
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: net1 net2\n")
    with pytest.raises(run.FlowError, match="lists 1 violations"):
        run.router_violations(reports, logs)


def test_missing_router_report_fails(tmp_path):
    print("checking that a missing router report fails")
    reports, logs = folders(tmp_path)
    route_log(logs, [0])
    with pytest.raises(run.FlowError, match="router DRC report is missing"):
        run.router_violations(reports, logs)


def test_antenna_report_must_agree_with_its_log(tmp_path):
    print("checking antenna counts against the antenna report")
    reports, logs = folders(tmp_path)
    route_log(logs, [0], antennas=0)
    (reports / "drt_antennas.log").write_text("")
    assert run.antenna_violations(reports, logs) == 0
    (reports / "drt_antennas.log").write_text("Net clk_net\n  Pin _110_/A\n")
    with pytest.raises(run.FlowError, match="disagrees"):
        run.antenna_violations(reports, logs)


def test_density_rules_come_from_the_deck(tmp_path):
    print("reading the density switch of a small deck")
    deck = tmp_path / "deck.lydrc"
    deck.write_text(DECK)
    assert run.density_rules(deck) == {"M1.j/k"}


def test_layout_count_leaves_out_density_only(tmp_path):
    print("counting KLayout items with one width and one density error")
    reports, logs = folders(tmp_path)
    deck = tmp_path / "deck.lydrc"
    deck.write_text(DECK)
    drc_database(reports / "6_drc.lyrdb", ["M1.a", "M1.j/k"])
    (logs / "6_drc.log").write_text("design rules: sg13g2_minimal\nNumber of DRC errors: 2\n")
    counted, chip, rules = run.layout_violations(reports, logs, deck)
    assert counted == {"M1.a": 1}
    assert chip == {"M1.j/k": 1}
    assert rules == 2


def test_layout_log_must_agree_with_its_database(tmp_path):
    print("checking that KLayout's log and database must agree")
    reports, logs = folders(tmp_path)
    deck = tmp_path / "deck.lydrc"
    deck.write_text(DECK)
    drc_database(reports / "6_drc.lyrdb", ["M1.a"])
    (logs / "6_drc.log").write_text("design rules: sg13g2_minimal\nNumber of DRC errors: 0\n")
    with pytest.raises(run.FlowError, match="counts 0 errors"):
        run.layout_violations(reports, logs, deck)


def timing_run(tmp_path, log_text):
    # Stand in for sta with a script that prints a canned log
    results = tmp_path / "results"
    results.mkdir(exist_ok=True)
    for name in ("6_final.v", "6_final.spef", "slow.lib"):
        (results / name).write_text("")
    canned = tmp_path / "canned.log"
    canned.write_text(log_text)
    fake = tmp_path / "sta"
    fake.write_text(f"#!/bin/sh\ncat {canned}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return run.timing("slow", results / "slow.lib", results, tmp_path, str(fake))


def test_timing_takes_the_worse_of_setup_and_hold(tmp_path):
    print("parsing a clean timing log")
    assert timing_run(tmp_path, CLEAN_TIMING) == pytest.approx(0.3734)


@pytest.mark.parametrize("old, new, message", [
    ("timing untimed checks: 0", "timing untimed checks: 1", "leaves checks out"),
    ("timing gating checks: 1", "timing gating checks: 0", "leaves checks out"),
    ("timing open output: clkload0/Y\n", "", "without parasitics"),
    ("timing check_setup end", "Warning: There is 1 unclocked register.\ntiming check_setup end",
     "check_setup is not clean"),
    ("0 slew", "2 slew", "slew, capacitance or fanout"),
    ("timing worst hold slow: 0.3734\n", "", "stopped before"),
])
def test_timing_faults_fail(tmp_path, old, new, message):
    print(f"checking that '{new.strip() or 'nothing'}' in place of '{old.strip()}' fails")
    assert old in CLEAN_TIMING
    with pytest.raises(run.FlowError, match=message):
        timing_run(tmp_path, CLEAN_TIMING.replace(old, new))


def test_work_folder_outside_build_is_refused(tmp_path, monkeypatch):
    print("checking that the flow refuses a work folder outside build/")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path / "work")])
    monkeypatch.setattr(run.shutil, "which", lambda name: "/bin/true")
    with pytest.raises(run.FlowError, match="must lie under"):
        run.main()
    assert not (tmp_path / "work").exists()
