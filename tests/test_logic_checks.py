"""Calibration sequence check tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts")]

import logic_checks as checks  # noqa: E402

DVDD = 1.2
RELEASE = 10.2e-6
EDGE = 5e-9


def rtl_states(counts, trip, az_end=8):
    """Outputs of the search for each count, written out from the logic's decode."""
    states, code = [], 16
    for count in range(counts + 1):
        search = 128 <= count < 288
        cycle = (count - 128) % 32
        bit = 4 - (count - 128) // 32
        if search and cycle == 0:
            code |= 1 << bit
        if search and cycle == 14 and code > trip:
            code &= ~(1 << bit)
        states.append({
            "preset": int(count < 128), "az": int(count < 128 or (search and cycle < az_end)),
            "inj": int(search and 9 <= cycle < 30), "strobe": int(search and 11 <= cycle < 13),
            "cal_done": int(count >= 288), "code": code,
        })
    return states


def synthetic(trip=19, counts=700, az_end=8, late_change=None, cmp_level=None):
    """Bridged waveforms of one calibration, clock edges at 0.5 us past every us."""
    states = rtl_states(counts, trip, az_end)
    edges = np.arange(counts) * 1e-6 + 10.5e-6
    if late_change is not None:
        states[late_change]["inj"] = 1
    grid = [0.0, RELEASE]
    for edge in edges:
        grid += [edge - 0.5e-6, edge, edge + EDGE, edge + 0.5e-6 - 0.01e-6]
    grid.append(edges[-1] + 1e-6)
    time = np.unique(np.array(grid))

    # Each count's state holds from just after its edge to the next
    index = np.searchsorted(edges + EDGE, time, side="right")
    signals = {}
    for name in checks.PHASES:
        signals[name] = np.array([states[i][name] for i in index], dtype=float) * DVDD
    for position, name in enumerate(checks.CODE_BITS):
        signals[name] = np.array([(states[i]["code"] >> (4 - position)) & 1 for i in index],
                                 dtype=float) * DVDD
    phase = np.round((time - 10.5e-6) * 1e9) % 1000
    signals["clk"] = ((phase >= EDGE * 1e9) & (phase < 500) & (time > 10e-6)).astype(float) * DVDD
    codes = np.array([states[i]["code"] for i in index])
    signals["cmp"] = (codes <= trip).astype(float) * DVDD if cmp_level is None else \
        np.full(time.size, cmp_level * DVDD)
    return checks.Waves(time, signals, DVDD)


def judge(waves):
    end = float(waves.time[-1])
    run = checks.calibration(waves, RELEASE, end)
    return run, {
        "sequence": checks.check_sequence(run),
        "overlap": checks.check_overlap(waves, 0, end),
        "decisions": checks.check_decisions(run),
        "done": checks.check_done(waves, run, end),
    }, checks.final_code(waves, end)


@pytest.mark.parametrize("trip", [0, 6, 19, 31])
def test_clean_search_passes_and_keeps_the_trip_code(trip):
    _, problems, code = judge(synthetic(trip))
    assert problems == {"sequence": [], "overlap": [], "decisions": [], "done": []}
    assert code == trip


def test_longer_autozero_is_caught():
    _, problems, _ = judge(synthetic(az_end=9))
    assert len(problems["sequence"]) == 5
    assert problems["sequence"][0] == "count 136: az 1 (expected 0)"
    assert problems["overlap"] == []


def test_output_change_after_done_is_caught():
    _, problems, _ = judge(synthetic(late_change=600))
    assert problems["done"] == ["inj changed at 609.505 us after cal_done"]


def test_short_watch_cannot_be_judged():
    waves = synthetic(counts=400)
    run = checks.calibration(waves, RELEASE, float(waves.time[-1]))
    with pytest.raises(checks.CheckError, match="less than"):
        checks.check_done(waves, run, float(waves.time[-1]))


def test_cmp_between_levels_cannot_be_judged():
    waves = synthetic(cmp_level=0.5)
    run = checks.calibration(waves, RELEASE, float(waves.time[-1]))
    with pytest.raises(checks.CheckError, match="between logic levels"):
        checks.check_decisions(run)


def test_missing_waveform_cannot_be_judged():
    waves = synthetic()
    del waves.signals["strobe"]
    with pytest.raises(checks.CheckError, match="no waveform 'strobe'"):
        checks.check_overlap(waves, 0, 1e-3)


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(checks.crossings(time, values, 0.25), [0.25, 2.25])
    assert np.allclose(checks.crossings(time, values, 0.25, rising=False), [1.75])


def test_best_code_is_nearest_the_threshold():
    steps = {code: 1.0 * 0.97 ** code for code in range(32)}
    assert checks.best_code(steps, 0.97 ** 12.4) == 12
    assert checks.best_code(steps, 0.97 ** 12.6) == 13
    assert checks.best_code(steps, 2.0) == 0
    del steps[5]
    with pytest.raises(checks.CheckError, match="every code"):
        checks.best_code(steps, 0.5)


def settle_control(time, done_at, pulse_at, restart_done, cleared=True, armed=True):
    """Settle control of the model: kicked at each cal_done, fading, cleared by the pulse."""
    control = np.where(time > done_at, 1.0 - 0.05 * np.log1p(np.clip(time - done_at, 0, None) / 1e-4), 0.0)
    if not armed:
        control = np.zeros_like(time)
    if cleared:
        control = np.where(time > pulse_at + 0.5e-6, 0.0, control)
    return np.where(time > restart_done, 1.0, control)


def test_settle_mode_armed_and_cleared_passes():
    time = np.arange(0, 1e-3, 0.1e-6)
    control = settle_control(time, 300e-6, 400e-6, 700e-6)
    assert checks.check_settle(time, control, 300e-6, 400e-6, 700e-6) == []


def test_settle_mode_left_on_by_reset_is_caught():
    time = np.arange(0, 1e-3, 0.1e-6)
    control = settle_control(time, 300e-6, 400e-6, 700e-6, cleared=False)
    problems = checks.check_settle(time, control, 300e-6, 400e-6, 700e-6)
    assert len(problems) == 1 and "new calibration" in problems[0]


def test_settle_mode_never_armed_is_caught():
    time = np.arange(0, 1e-3, 0.1e-6)
    control = settle_control(time, 300e-6, 400e-6, 2e-3, armed=False)
    problems = checks.check_settle(time, control, 300e-6, 400e-6, None)
    assert len(problems) == 2 and "fell to 0.000" in problems[0]


def test_settle_control_with_a_gap_cannot_be_judged():
    time = np.arange(0, 1e-3, 0.1e-6)
    control = settle_control(time, 300e-6, 400e-6, 700e-6)
    control[5000] = np.nan
    with pytest.raises(checks.CheckError):
        checks.check_settle(time, control, 300e-6, 400e-6, 700e-6)
    with pytest.raises(checks.CheckError):
        checks.check_settle(time, control[:-1], 300e-6, 400e-6, 700e-6)
