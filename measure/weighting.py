"""A-weighting curve"""

from __future__ import annotations

import numpy as np

# Pole frequencies of IEC 61672-1, Annex E (Hz)
F1 = 20.598997
F2 = 107.65265
F3 = 737.86223
F4 = 12194.217


def _response(freq: np.ndarray) -> np.ndarray:
    f2 = freq * freq
    return (F4**2 * f2 * f2) / (
        (f2 + F1**2) * np.sqrt((f2 + F2**2) * (f2 + F3**2)) * (f2 + F4**2)
    )


def a_weight(freq) -> np.ndarray:
    """Linear amplitude gain of the A-weighting curve, exactly 1 at 1 kHz."""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq < 0):
        raise ValueError("A-weighting needs frequencies of zero or more")
    return _response(freq) / _response(np.array(1000.0))


def a_weight_db(freq) -> np.ndarray:
    """A-weighting in dB, 0 dB at 1 kHz."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(a_weight(freq))
