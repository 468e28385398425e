"""Model fit tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PGA = {"c_in": 8.005e-12, "c_unit": 15.68e-15, "c_vg": 2e-12, "r_feedback": 5e11, "a0": 900.0}


def test_transfer_gives_gain_and_compression():
    output = np.linspace(-2.4, 2.4, 61)
    error = 1e-3 + output / 800 + 2e-4 * output**2 + 3e-4 * output**3
    fitted = bench.fit_transfer(output, error)
    assert fitted["a0"] == pytest.approx(800, rel=0.05)
    assert bench.ota_error(2.0, fitted) == pytest.approx(2 / 800 + 3e-4 * 8, rel=0.05)


def test_transfer_finds_the_knee():
    output = np.linspace(-2.4, 2.4, 81)
    error = output / 6000 + 2e-3 * np.clip(np.abs(output) - 1.8, 0, None) * np.sign(output)
    fitted = bench.fit_transfer(output, error)
    assert fitted["a0"] == pytest.approx(6000, rel=1e-3)
    assert fitted["knee_v"] == pytest.approx(1.8, abs=0.05)
    assert bench.ota_error(2.1, fitted) == pytest.approx(2.1 / 6000 + 2e-3 * 0.3, rel=0.05)


def test_transfer_keeps_the_compression_terms_positive():
    output = np.linspace(-2.4, 2.4, 61)
    fitted = bench.fit_transfer(output, output / 800 - 1e-5 * output**3 + 4e-5 * output**5)
    assert fitted["comp3"] >= 0 and fitted["comp5"] >= 0
    assert fitted["a0"] == pytest.approx(800, rel=0.2)


def test_transfer_that_falls_fails():
    output = np.linspace(-2.4, 2.4, 61)
    with pytest.raises(bench.BenchError, match="falls"):
        bench.fit_transfer(output, -output / 800)


@pytest.mark.parametrize("output", [np.linspace(-0.5, 0.5, 61), np.linspace(-2.4, 2.4, 5)])
def test_short_sweep_fails(output):
    with pytest.raises(bench.BenchError, match="does not reach"):
        bench.fit_transfer(output, output / 800)


def test_transfer_with_nan_fails():
    output = np.linspace(-2.4, 2.4, 61)
    error = output / 800
    error[30] = np.nan
    with pytest.raises(bench.BenchError, match="non-finite"):
        bench.fit_transfer(output, error)


def test_pga_fit_recovers_extra_capacitance_and_bandwidth():
    truth = dict(PGA, c_f_extra=4e-15, gbw=3e6)
    gains = {code: abs(bench.pga_gain(code, 1e3, truth)) for code in (0, 16, 31)}
    corner = bench.corner_frequency(truth)
    fitted = bench.fit_pga(gains, corner, PGA)
    assert fitted["c_f_extra"] == pytest.approx(4e-15, rel=1e-3)
    assert fitted["gbw"] == pytest.approx(3e6, rel=1e-3)
    assert fitted["pga_residual_db"] < 1e-4


def test_pga_gain_follows_the_code():
    params = dict(PGA, c_f_extra=0.0, gbw=1e12, a0=1e12)
    assert abs(bench.pga_gain(16, 1e3, params)) == pytest.approx(8.005e-12 / (34 * 15.68e-15), rel=1e-4)
    assert abs(bench.pga_gain(0, 1e3, params)) > abs(bench.pga_gain(31, 1e3, params))


def test_pga_fit_without_gains_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_pga({16: 15.0}, 1e5, PGA)


@pytest.mark.parametrize("exponent", [1.0, 1.2, 2.0])
def test_noise_fit_splits_white_and_flicker(exponent):
    freq = np.logspace(1, 5, 81)
    density = 4e-16 + 2e-12 / freq**exponent
    white, flicker, fitted = bench.fit_noise(freq, density)
    assert fitted == pytest.approx(exponent, abs=1e-9)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(2e-12, rel=1e-6)


def test_noise_fit_outside_the_band_fails():
    freq = np.logspace(4.5, 5, 10)
    with pytest.raises(bench.BenchError, match="fewer than four"):
        bench.fit_noise(freq, np.full(10, 1e-16))


def test_noise_fit_with_zero_density_fails():
    freq = np.logspace(1, 5, 81)
    density = np.full(81, 1e-16)
    density[40] = 0
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.fit_noise(freq, density)


def test_feedback_law_meets_both_points():
    fitted = bench.fit_feedback(5e11, 4e-12)
    current = fitted["v_feedback"] / 5e11 * math.sinh(0.75 / fitted["v_feedback"])
    assert current == pytest.approx(4e-12, rel=1e-6)
    assert 0.75 / 5e11 < 4e-12


def test_injector_charge_as_sensor_volts():
    figures = {
        "follower_gain": 0.998, "sub_per_vm": 0.7, "mm_per_vm": 0.7 / 0.998, "guard_ratio": 1.0,
        "core_pf": 0.26, "cp_slope_ff": 3.0,
        "sub_step": 0.07, "sub_dc": 2.1, "mm_dc": 1.056, "sf_d_dc": 2.1, "mm_d_dc": 1.056,
        "r_mm_gohm": 2000, "c_inj_ff": 76.0, "vb_frac": 0.32, "vcm_frac": 0.5,
        "inj_lo_frac": 0.05, "inj_hi_frac": 0.45, "vth_frac": 0.304,
    }
    fitted = bench.fit_follower(figures, 3.3)

    # 0.07 V on sub at 0.7 V per volt of V_M is 0.1 V of V_M, 0.1 pC on the 1 pF membrane
    assert fitted["inj_gain"] == pytest.approx(0.1e-12 / (76e-15 * 0.4 * 3.3), rel=1e-9)
    assert fitted["sub_shift"] == pytest.approx(2.1 - 0.998 * 1.056)

    # The node balance at mm: 1 pF over 0.7/0.998 less C_M, pad and the bootstrapped remainder
    assert fitted["cp_in"] == pytest.approx(1e-12 * 0.998 / 0.7 - 1e-12 - 0.1e-12 - 2e-12 * 0.002, rel=1e-9)


def test_table_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    rows = [f"{index} {index * 0.1} {index} {index * 0.2}" for index in range(10)]
    rows[4] = "4 0.4 4 nan-ish"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_table(tmp_path / "none.txt", 2)


def test_table_reads_every_other_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f"{index} {index * 0.1} {index} {-index * 0.2}\n" for index in range(10)))
    table = bench.read_table(path, 2)
    assert table[3, 0] == pytest.approx(0.3)
    assert table[3, 1] == pytest.approx(-0.6)


@pytest.mark.parametrize("line", ["Transient op started", "Error: measure gain failed!",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_log_faults_void_the_run(tmp_path, line):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Circuit: bench\n{line}\n", tmp_path / "deck.sp")


def test_figures_are_read_by_name():
    figures = bench.read_figures("gain = 1.5e+01\nnot a figure\ncode = 19\nband_db = -3.5\n")
    assert figures == {"gain": 15.0, "code": 19.0, "band_db": -3.5}


