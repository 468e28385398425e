"""Loud power-up measurement tests"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loud_powerup", ROOT / "scripts" / "loud_powerup.py")
loud = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loud)
BenchError = loud.bench.BenchError

PARAMS = {"c_in": 8.005e-12, "c_unit": 15.68e-15, "c_vg": 2e-12, "r_feedback": 1e13, "a0": 6000.0,
          "gbw": 2e7, "c_f_extra": 0.0}


def integral_of(times, offset, amplitude=1.0, period=1e-3):
    """Running integral of offset + amplitude sin(2 pi t / period), in volt-seconds."""
    omega = 2 * math.pi / period
    return offset * times + amplitude * (1 - np.cos(omega * times)) / omega


def test_period_means_give_the_offset_under_a_tone():
    times = np.arange(0, 0.05, 20e-6)
    starts, means = loud.period_means(times, integral_of(times, 0.012), 1e-3, 0.03)
    assert starts[0] == pytest.approx(0.03)
    assert starts[-1] <= times[-1] - 1e-3 + 1e-12
    assert means == pytest.approx(np.full(means.size, 0.012), abs=1e-9)


def test_period_means_double_with_the_offset():
    times = np.arange(0, 0.05, 20e-6)
    _, single = loud.period_means(times, integral_of(times, -0.004), 1e-3, 0.01)
    _, double = loud.period_means(times, integral_of(times, -0.008), 1e-3, 0.01)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_period_means_follow_the_scale():
    times = np.arange(0, 0.01, 20e-6)
    _, means = loud.period_means(times, 1000 * integral_of(times, 0.003), 1e-3, 0.002, scale=1000)
    assert means == pytest.approx(np.full(means.size, 0.003), abs=1e-9)


def test_period_means_follow_a_ramp_at_the_window_centre():
    times = np.arange(0, 0.02, 10e-6)
    _, means = loud.period_means(times, 0.5 * times**2, 1e-3, 0.005)
    starts = times[(times >= 0.005) & (times + 1e-3 <= times[-1])]
    assert means == pytest.approx(starts + 0.5e-3, rel=1e-6)


@pytest.mark.parametrize("times, integral", [
    (np.array([0.0, 2e-3, 1e-3, 3e-3]), np.zeros(4)),
    (np.linspace(0, 0.01, 11), np.zeros(10)),
    (np.linspace(0, 0.01, 11), np.array([0, 1, 2, np.nan, 4, 5, 6, 7, 8, 9, 10.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_integral_fails(times, integral):
    with pytest.raises(BenchError):
        loud.period_means(times, integral, 1e-3, 0.0)


def test_run_shorter_than_the_span_fails():
    times = np.linspace(0, 0.02, 1001)
    with pytest.raises(BenchError, match="no whole period"):
        loud.period_means(times, integral_of(times, 0.0), 1e-3, 0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_the_sign_in_both_orders(order):
    times = np.array([0.1, 0.2, 0.3, 0.4])[::order]
    values = np.array([0.01, -0.04, 0.03, 0.0])[::order]
    assert loud.worst(times, values) == (pytest.approx(-0.04), pytest.approx(0.2))


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        loud.worst(np.array([]), np.array([]))
    with pytest.raises(BenchError):
        loud.worst(np.array([1.0]), np.array([np.nan]))


def test_bump_peaks_where_the_two_exponentials_meet():
    peak = loud.bump_peak_time(2.0, 1.0)
    assert peak == pytest.approx(2 * math.log(2))
    response = lambda t: math.exp(-t / 2.0) - math.exp(-t / 1.0)  # noqa: E731
    assert response(peak) > response(0.99 * peak) and response(peak) > response(1.01 * peak)


def test_bump_peak_is_the_same_in_both_orders():
    assert loud.bump_peak_time(44.0, 8.2) == pytest.approx(loud.bump_peak_time(8.2, 44.0))
    assert loud.bump_peak_time(3.0, 3.0) == pytest.approx(3.0)


def test_bump_of_a_missing_time_constant_fails():
    with pytest.raises(BenchError):
        loud.bump_peak_time(0.0, 1.0)


def test_code_error_of_the_silent_code_is_its_own():
    assert loud.code_error(-0.05, 20, 20, PARAMS) == pytest.approx(-0.05)


def test_code_error_rises_as_the_code_falls():
    lower = loud.code_error(0.0, 19, 20, PARAMS)
    higher = loud.code_error(0.0, 21, 20, PARAMS)
    assert lower > 0 > higher
    assert lower == pytest.approx(20 * math.log10(38 / 37), rel=0.05)


def test_code_error_outside_the_range_fails():
    with pytest.raises(BenchError):
        loud.code_error(0.0, 32, 20, PARAMS)


def test_card_without_the_settle_mode_fails(tmp_path):
    card = tmp_path / "card.model"
    card.write_text(".model micpreamp micpreamp_model\n+ a0=6000\n+ r_mm=3e13\n")
    with pytest.raises(BenchError, match="lacks"):
        loud.read_params(card)


def test_card_without_a_header_fails(tmp_path):
    card = tmp_path / "card.model"
    card.write_text(".model micpreamp micpreamp_model\n")
    with pytest.raises(BenchError, match="header"):
        loud.corner_header(card)


def test_header_keeps_its_corner_and_drops_the_options(tmp_path):
    (tmp_path / "header.spice").write_text("* slow_cold\n.option rshunt=1e15\n.temp 0\n")
    name, lines = loud.corner_header(tmp_path / "card.model")
    assert name == "slow_cold"
    assert lines == ["* slow_cold", ".temp 0"]


def record_file(tmp_path, corner, offset):
    row = {"corner": corner, "sound": 10, "phase": 90, "code": 20, "offset_mv": offset, "offset_at_s": 0.03,
           "offset_30ms_mv": offset, "bump_mv": 0.5, "bump_at_s": 12.0, "mm_stored_mv": 0.01}
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps({"corner": corner, "tau_sensing_s": 44.0, "tau_pga_s": 8.2, "stop_s": 34.0,
                                "silent_code": 20, "rows": [row]}))
    return path


def test_document_section_is_replaced_and_the_rest_kept(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n\nBefore.\n\n" + loud.SECTION + "\n\nHow it is run.\n\n"
                        "| Corner | Sound | old |\n\n## Later\n\nAfter.\n")
    paths = [record_file(tmp_path, "typical", 1.25), record_file(tmp_path, "slow_cold", -2.5)]
    loud.main(["document", *map(str, paths), "--document", str(document), "--command", "make settle-record"])
    text = document.read_text()
    assert text.startswith("# Records\n\nBefore.\n")
    assert "How it is run." in text and "| old |" not in text
    assert "Made by `make settle-record`." in text
    assert "| slow_cold | on | 44.0 | 8.2 | 34.0 | -2.50 | 0.50 |" in text
    assert text.rstrip().endswith("## Later\n\nAfter.")

    # A second run replaces its own tables
    loud.main(["document", *map(str, paths), "--document", str(document), "--command", "make settle-record"])
    assert document.read_text() == text


def test_document_without_the_section_fails(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n")
    with pytest.raises(BenchError, match="no section"):
        loud.main(["document", str(record_file(tmp_path, "typical", 1.0)), "--document", str(document)])


def test_document_without_a_record_fails(tmp_path):
    document = tmp_path / "records.md"
    document.write_text(loud.SECTION + "\n")
    with pytest.raises(BenchError, match="missing"):
        loud.main(["document", str(tmp_path / "none.json"), "--document", str(document)])
