"""A-weighting and noise integration tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

from casetools import run_deck, run_figures, write_raw  # noqa: E402
from measure.cli import MeasureError  # noqa: E402
from measure.snr import band_power, parent_of  # noqa: E402
from measure.weighting import a_weight, a_weight_db  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def reference_gain(freq):
    # Typed in again from IEC 61672-1 so that the reference does not share code
    f2 = freq * freq
    return 12194.217**2 * f2**2 / (
        (f2 + 20.598997**2) * math.sqrt((f2 + 107.65265**2) * (f2 + 737.86223**2)) * (f2 + 12194.217**2)
    )


def reference_weight(freq):
    return reference_gain(freq) / reference_gain(1000.0)


def reference_power(density, f_low=20.0, f_high=20e3):
    value, error = quad(lambda f: density(f) * reference_weight(f) ** 2, f_low, f_high,
                        limit=400, epsabs=0.0, epsrel=1e-10)
    assert error < 1e-6 * value
    return value


def run_snr(raw, *extra):
    return run_figures("measure.snr", raw, "--signal-vp", "0.01", *extra)


# IEC 61672-1 Table 3, nominal A-weighting at the exact base-ten frequencies
@pytest.mark.parametrize("band, expected_db", [
    (-20, -70.4), (-17, -50.5), (-10, -19.1), (-5, -6.6), (0, 0.0),
    (3, 1.2), (10, -2.5), (13, -9.3),
])
def test_weighting_matches_table(band, expected_db):
    freq = 1000.0 * 10 ** (band / 10)
    assert float(a_weight_db(freq)) == pytest.approx(expected_db, abs=0.05)


def test_weighting_is_unity_at_1khz():
    assert float(a_weight(1000.0)) == pytest.approx(1.0, abs=1e-12)
    assert float(a_weight(1000.0)) == pytest.approx(reference_weight(1000.0), abs=1e-9)


def test_flat_and_inverse_spectra_integrate_exactly():
    freq = np.logspace(1, 5, 41)

    # Unweighted against closed forms
    assert band_power(freq, np.full(41, 4e-18), weighted=False) == pytest.approx(4e-18 * 19980, rel=1e-6)
    assert band_power(freq, 3e-15 / freq, weighted=False) == pytest.approx(3e-15 * math.log(1000), rel=1e-6)

    # A-weighted against an independent quadrature
    assert band_power(freq, np.full(41, 4e-18)) == pytest.approx(reference_power(lambda f: 4e-18), rel=1e-5)
    assert band_power(freq, 3e-15 / freq) == pytest.approx(reference_power(lambda f: 3e-15 / f), rel=1e-5)


def test_band_must_be_covered():
    freq = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="not the band"):
        band_power(freq, np.ones(31))


def test_resistor_divider_from_ngspice(tmp_path):
    run_deck("noise_divider.sp", tmp_path)
    result, figures = run_snr(tmp_path / "noise_divider.raw",
                              "--group", "top=onoise_r1", "--group", "bottom=r2$", "--group", "minus=R3")
    print(result.stderr, end="")
    assert result.returncode == 0, result.stderr

    # Refer 4kT*R of each resistor to the input, where the divider halves the signal
    bandwidth = reference_power(lambda f: 1.0)
    def expected_uv(ohms):
        return math.sqrt(4 * BOLTZMANN * KELVIN_27C * ohms * bandwidth) * 1e6
    assert bandwidth == pytest.approx(12467, rel=1e-3)
    assert figures["noise_uv"] == pytest.approx(expected_uv(4 * 500 + 4 * 1000), rel=1e-3)
    assert figures["noise_top_uv"] == pytest.approx(expected_uv(1000), rel=1e-3)
    assert figures["noise_bottom_uv"] == pytest.approx(expected_uv(1000), rel=1e-3)
    assert figures["noise_minus_uv"] == pytest.approx(expected_uv(4000), rel=1e-3)
    assert figures["snr_dba"] == pytest.approx(20 * math.log10(0.01 / math.sqrt(2) / (figures["noise_uv"] * 1e-6)),
                                               abs=1e-3)


def inverse_f_case(path, power_units, binary=True):
    # Input density of 1/f with a flat gain of 20, split 30 to 70 between two devices
    freq = np.logspace(1, 5, 41)
    inoise = np.sqrt(2e-14 / freq)
    onoise = 20 * inoise
    first = 0.3 * onoise**2
    second = 0.7 * onoise**2
    if not power_units:
        first, second = np.sqrt(first), np.sqrt(second)
    return write_raw(path, "Noise Spectral Density Curves", {
        "frequency": ("frequency", freq),
        "inoise_spectrum": ("voltage-density", inoise),
        "onoise_n.xa.m1.nsg13_hv_pmos": ("voltage-density", first),
        "onoise_n.xa.m1.nsg13_hv_pmos_flicker": ("voltage-density", first),
        "onoise_rb": ("voltage-density", second),
        "onoise_rb_thermal": ("voltage-density", second),
        "onoise_spectrum": ("voltage-density", onoise),
    }, binary=binary)


@pytest.mark.parametrize("power_units", [False, True])
@pytest.mark.parametrize("binary", [True, False])
def test_inverse_f_spectrum_and_shares(tmp_path, power_units, binary):
    raw = inverse_f_case(tmp_path / "inverse.raw", power_units, binary)
    result, figures = run_snr(raw, "--group", "follower=xa\\.m1", "--group", "other=rb")
    print(result.stderr, end="")
    assert result.returncode == 0, result.stderr
    assert ("V^2/Hz" if power_units else "V/rtHz") in result.stderr

    total = math.sqrt(reference_power(lambda f: 2e-14 / f)) * 1e6
    assert figures["noise_uv"] == pytest.approx(total, rel=1e-4)
    assert figures["noise_follower_uv"] == pytest.approx(total * math.sqrt(0.3), rel=1e-4)
    assert figures["noise_other_uv"] == pytest.approx(total * math.sqrt(0.7), rel=1e-4)


def test_group_of_parts_counts_parts(tmp_path):
    raw = inverse_f_case(tmp_path / "inverse.raw", False)
    result, figures = run_snr(raw, "--group", "flicker=_flicker$")
    total = math.sqrt(reference_power(lambda f: 2e-14 / f)) * 1e6
    assert figures["noise_flicker_uv"] == pytest.approx(total * math.sqrt(0.3), rel=1e-4)


def test_group_matching_nothing_fails(tmp_path):
    raw = inverse_f_case(tmp_path / "inverse.raw", False)
    result, figures = run_snr(raw, "--group", "follower=xa\\.m1", "--group", "ghost=xq9")
    assert result.returncode != 0
    assert figures == {}
    assert "ghost" in result.stderr and "matches no device" in result.stderr


def test_unknown_units_fail(tmp_path):
    freq = np.logspace(1, 5, 41)
    raw = write_raw(tmp_path / "short.raw", "Noise Spectral Density Curves", {
        "frequency": ("frequency", freq),
        "inoise_spectrum": ("voltage-density", np.full(41, 1e-8)),
        "onoise_r1": ("voltage-density", np.full(41, 1e-7)),
        "onoise_spectrum": ("voltage-density", np.full(41, 2e-7)),
    })
    result, figures = run_snr(raw)
    assert result.returncode != 0 and figures == {}
    assert "units are unknown" in result.stderr


def test_missing_and_truncated_files_fail(tmp_path):
    result, figures = run_snr(tmp_path / "absent.raw")
    assert result.returncode != 0 and figures == {}
    assert "absent.raw: raw file not found" in result.stderr

    raw = inverse_f_case(tmp_path / "cut.raw", False)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 100])
    result, figures = run_snr(raw)
    assert result.returncode != 0 and figures == {}
    assert "cut.raw" in result.stderr


@pytest.mark.parametrize("names", [
    ["onoise_x1", "onoise_x1_m2", "onoise_x1_m2_flicker"],
    ["onoise_x1_m2_flicker", "onoise_x1_m2", "onoise_x1"],
])
def test_parent_is_the_longest_prefix_in_any_order(names):
    assert parent_of("onoise_x1_m2_flicker", names) == "onoise_x1_m2"
    assert parent_of("onoise_x1_m2", names) == "onoise_x1"
    assert parent_of("onoise_x1", names) is None
