"""THD measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

from casetools import run_deck, run_figures, write_raw  # noqa: E402
from measure.cli import MeasureError  # noqa: E402
from measure.thd import resample_periods, thd_db  # noqa: E402


def run_thd(raw, *extra):
    return run_figures("measure.thd", raw, "--plus", "v(outp)", "--minus", "v(outn)",
                       "--freq", "1000", *extra)


def planted(folder, ratio=0.01, order=3):
    run_deck("thd_planted.sp", folder, {
        "ratio=0.01 order=3": f"ratio={ratio} order={order}",
    })
    return folder / "thd_planted.raw"


@pytest.mark.parametrize("order", [2, 3, 10])
def test_planted_harmonic_reads_minus_40(tmp_path, order):
    result, figures = run_thd(planted(tmp_path, 0.01, order), "--periods", "2")
    print(result.stderr, end="")
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["fund_mvp"] == pytest.approx(1000.0, rel=1e-3)


def test_doubled_harmonic_is_caught(tmp_path):
    result, figures = run_thd(planted(tmp_path, 0.02), "--periods", "2")
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert abs(figures["thd_db"] + 40.0) > 5.0


def test_harmonic_above_tenth_is_left_out(tmp_path):
    result, figures = run_thd(planted(tmp_path, 0.01, 11), "--periods", "2")
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] < -80.0


def test_only_last_periods_count(tmp_path):
    # The harmonic runs from 3 ms to 6 ms, so it fills 3 of the last 4 periods
    raw = planted(tmp_path)
    _, last_two = run_thd(raw, "--periods", "2")
    _, last_four = run_thd(raw, "--periods", "4")
    assert last_two["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert last_four["thd_db"] == pytest.approx(-40.0 + 20 * math.log10(0.75), abs=0.1)


def test_name_option_and_swapped_outputs(tmp_path):
    raw = planted(tmp_path)
    result, figures = run_thd(raw, "--periods", "2", "--name", "thd_code0_db")
    assert set(figures) == {"thd_code0_db", "fund_mvp"}

    # Swapping plus and minus flips the sign of the signal only
    swapped, _ = run_figures("measure.thd", raw, "--plus", "v(outn)", "--minus", "v(outp)",
                             "--freq", "1000", "--periods", "2")
    assert "thd_db = -40" in swapped.stdout


def test_common_mode_cancels():
    # A common-mode harmonic at -14 dB must vanish, a differential one at -40 dB stays
    time = np.linspace(0, 4e-3, 8001)
    omega = 2e3 * np.pi
    common = 0.1 * np.sin(2 * omega * time)
    plus = 1.65 + 0.5 * np.sin(omega * time) + 0.005 * np.sin(3 * omega * time) + common
    minus = 1.65 - 0.5 * np.sin(omega * time) - 0.005 * np.sin(3 * omega * time) + common
    samples = resample_periods(time, plus - minus, 1000.0, 3)
    distortion, fundamental = thd_db(samples, 3)
    assert distortion == pytest.approx(-40.0, abs=0.05)
    assert fundamental == pytest.approx(1.0, rel=1e-4)


def test_failures_exit_non_zero(tmp_path):
    result, figures = run_thd(tmp_path / "absent.raw", "--periods", "2")
    assert result.returncode != 0 and not figures
    assert "absent.raw" in result.stderr

    # Ask for more periods than the run holds
    raw = planted(tmp_path)
    result, figures = run_thd(raw, "--periods", "7")
    assert result.returncode != 0 and not figures

    # Refuse a coarse time step
    time = np.linspace(0, 2e-3, 41)
    coarse = write_raw(tmp_path / "coarse.raw", "Transient Analysis", {
        "time": ("time", time),
        "v(outp)": ("voltage", np.sin(2e3 * np.pi * time)),
        "v(outn)": ("voltage", -np.sin(2e3 * np.pi * time)),
    })
    result, figures = run_thd(coarse, "--periods", "2")
    assert result.returncode != 0 and "time step" in result.stderr


def test_silent_harmonics_fail():
    time = np.linspace(0, 2e-3, 4001)
    samples = resample_periods(time, np.zeros_like(time), 1000.0, 2)
    with pytest.raises(MeasureError):
        thd_db(samples, 2)
