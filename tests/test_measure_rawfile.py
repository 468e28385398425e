"""Raw file reader tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

from casetools import run_deck, write_raw  # noqa: E402
from measure.rawfile import RawFileError, read_plot, read_plots  # noqa: E402


@pytest.fixture(scope="module")
def tran_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran")
    run_deck("thd_planted.sp", folder)
    return folder / "thd_planted.raw"


def test_reads_ngspice_transient(tran_raw):
    plot = read_plot(tran_raw, "transient")
    time = plot.axis
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(6e-3)
    assert np.all(np.diff(time) > 0)

    # Check the common mode against the deck's own 1.65 V
    middle = 0.5 * (plot.vector("v(outp)") + plot.vector("v(outn)"))
    assert np.mean(middle) == pytest.approx(1.65, abs=0.01)


def test_vector_names_with_and_without_v(tran_raw):
    plot = read_plot(tran_raw)
    assert np.array_equal(plot.vector("outp"), plot.vector("V(OUTP)"))
    with pytest.raises(RawFileError, match="no vector 'v\\(nothere\\)'"):
        plot.vector("v(nothere)")


@pytest.mark.parametrize("binary", [True, False])
def test_binary_and_ascii_read_alike(tmp_path, binary):
    time = np.linspace(0, 1e-3, 101)
    path = write_raw(tmp_path / "case.raw", "Transient Analysis", {
        "time": ("time", time),
        "v(out)": ("voltage", np.sin(2e3 * np.pi * time)),
    }, binary=binary)
    plot = read_plot(path, "transient")
    assert np.allclose(plot.vector("v(out)"), np.sin(2e3 * np.pi * time), atol=1e-14)


def test_repeated_names_stay_apart(tmp_path):
    # PSP devices write two vectors with the same name into a noise plot
    freq = np.logspace(1, 5, 9)
    path = write_raw(tmp_path / "twice.raw", "Noise Spectral Density Curves", {
        "frequency": ("frequency", freq),
        "onoise_m1_flicker": ("voltage-density", np.full(9, 1.0)),
        "onoise_m1_flicker#": ("voltage-density", np.full(9, 3.0)),
    })
    text = path.read_bytes().replace(b"onoise_m1_flicker#", b"onoise_m1_flicker")
    path.write_bytes(text)

    plot = read_plot(path)
    assert plot.names() == ["frequency", "onoise_m1_flicker", "onoise_m1_flicker#2"]
    assert plot.vector("onoise_m1_flicker")[0] == 1.0
    assert plot.vector("onoise_m1_flicker#2")[0] == 3.0


def test_missing_file_fails_with_its_name(tmp_path):
    missing = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw: raw file not found"):
        read_plots(missing)


@pytest.mark.parametrize("fraction", [0.02, 0.5, 0.999])
def test_truncated_binary_fails_with_its_name(tmp_path, tran_raw, fraction):
    data = tran_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * fraction)])
    with pytest.raises(RawFileError, match="cut.raw"):
        read_plots(cut)


def test_truncated_ascii_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = write_raw(tmp_path / "text.raw", "Transient Analysis", {
        "time": ("time", time), "v(out)": ("voltage", time * 2),
    }, binary=False)
    data = path.read_bytes()
    for cut in (len(data) // 2, len(data) - 6):
        path.write_bytes(data[:cut])
        with pytest.raises(RawFileError, match="text.raw"):
            read_plots(path)


def test_garbled_files_fail(tmp_path):
    rng = np.random.default_rng(1)
    noise = tmp_path / "noise.raw"
    noise.write_bytes(rng.integers(0, 256, 4000, dtype=np.uint8).tobytes())
    with pytest.raises(RawFileError, match="noise.raw"):
        read_plots(noise)

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw: raw file is empty"):
        read_plots(empty)

    # Poison a value with NaN, which would otherwise pass as a number
    time = np.linspace(0, 1e-3, 11)
    values = time.copy()
    values[4] = np.nan
    bad = write_raw(tmp_path / "nan.raw", "Transient Analysis", {
        "time": ("time", time), "v(out)": ("voltage", values),
    })
    with pytest.raises(RawFileError, match="nan.raw: vector 'v\\(out\\)'"):
        read_plots(bad)


def test_wrong_plot_kind_fails(tran_raw):
    with pytest.raises(RawFileError, match="no plot named like 'noise"):
        read_plot(tran_raw, "noise spectral density")
