"""Model record tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def tone_with_noise(amplitude, sigma, periods=100, drift=0.0):
    step = records.SAMPLE_STEP
    time = np.arange(int(round(periods / records.TONE / step)) + 1) * step
    noise = np.random.default_rng(3).standard_normal(time.size) * sigma
    return time, amplitude * np.sin(2 * math.pi * records.TONE * time) + noise + drift * time


@pytest.mark.parametrize("amplitude", [1.0, 2.0])
def test_sndr_of_a_tone_in_white_noise(amplitude):
    # White noise of 1 mV rms over 100 kHz leaves 19.98 kHz of it in the band
    time, signal = tone_with_noise(amplitude, 1e-3)
    expected = 10 * math.log10(amplitude**2 / 2 / (1e-6 * 19980 / 100e3))
    value, peak = records.sndr(time, signal, 99, weighted=False)
    assert value == pytest.approx(expected, abs=0.3)
    assert peak == pytest.approx(amplitude, rel=1e-3)


def test_sndr_ignores_a_slow_drift():
    time, clean = tone_with_noise(1.0, 1e-3)
    _, drifting = tone_with_noise(1.0, 1e-3, drift=0.05)
    assert records.sndr(time, drifting, 99, False)[0] == pytest.approx(records.sndr(time, clean, 99, False)[0], abs=0.1)


def test_sndr_of_a_short_run_fails():
    time, signal = tone_with_noise(1.0, 1e-3, periods=10)
    with pytest.raises(records.bench.BenchError, match="shorter"):
        records.sndr(time, signal, 20, weighted=False)


def test_noise_waveform_has_the_fitted_density():
    params = {f"{kind}_{key}": 0.0 for kind in ("white", "flicker") for key in ("fe", "pr", "pga", "other")}
    params["white_fe"] = 4e-14
    time, waveform = records.noise_waveform(params, 0.2, records.SAMPLE_STEP, seed=1)
    # 4e-14 V^2/Hz from 10 Hz to 100 kHz
    assert np.var(waveform) == pytest.approx(4e-14 * (100e3 - 10), rel=0.05)
    assert time[1] - time[0] == pytest.approx(records.SAMPLE_STEP)


def test_card_without_noise_fails(tmp_path):
    card = tmp_path / "card.model"
    card.write_text(".model micpreamp micpreamp_model\n+ a0=6000\n")
    with pytest.raises(records.bench.BenchError, match="noise"):
        records.read_card(card)
