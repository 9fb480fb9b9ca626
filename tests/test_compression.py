import math

import numpy as np
import pytest

import compression
import iip3
from iip3 import MeasurementError

A1 = 4.0
A3 = -2.0


def cubic_gain_db(emf):
    """Fundamental gain of y = a1 x + a3 x^3 for one tone of peak amplitude emf."""
    return 20 * math.log10(abs(A1 + 0.75 * A3 * emf ** 2))


def cubic_p1db_dbm():
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 * A1 / (3 * abs(A3)))
    return iip3.available_dbm(amplitude)


LEVELS = np.arange(-40.0, 10.5, 1.0)


def test_cubic_compression_point():
    gains = [cubic_gain_db(iip3.emf_amplitude(level)) for level in LEVELS]
    found = compression.compression_point(LEVELS, gains)
    assert found == pytest.approx(cubic_p1db_dbm(), abs=0.05)


def test_compression_from_waveforms():
    # the tone read through the same spline and DFT as the bench, on uneven steps
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 20000))
    gains = []
    for level in LEVELS:
        emf = iip3.emf_amplitude(level)
        x = emf * np.sin(2 * np.pi * 2.44e9 * time)
        amplitude, = iip3.tone_amplitudes(time, A1 * x + A3 * x ** 3, [2.44e9])
        gains.append(compression.gain_db(amplitude, emf))
    assert compression.compression_point(LEVELS, gains) == pytest.approx(cubic_p1db_dbm(), abs=0.05)


def test_a3_doubled_moves_point_three_db():
    gains = [20 * math.log10(abs(A1 + 0.75 * 2 * A3 * iip3.emf_amplitude(level) ** 2)) for level in LEVELS]
    assert compression.compression_point(LEVELS, gains) == pytest.approx(cubic_p1db_dbm() - 3.01, abs=0.05)


def test_expansion_is_not_compression():
    # positive a3 expands, so the gain never falls
    gains = [20 * math.log10(A1 - 0.75 * A3 * iip3.emf_amplitude(level) ** 2) for level in LEVELS]
    with pytest.raises(MeasurementError, match="never falls"):
        compression.compression_point(LEVELS, gains)


def test_first_crossing_is_taken():
    levels = [-30, -20, -15, -10, -5]
    gains = [10.0, 10.0, 8.5, 10.2, 7.0]
    assert compression.compression_point(levels, gains) == pytest.approx(-20 + 5 * (1 / 1.5))


@pytest.mark.parametrize("levels, gains, message", [
    ([-30, -20], [10, 9], "three or more"),
    ([-30, -20, -10], [10, 10], "three or more"),
    ([-30, -30, -10], [10, 10, 8], "rise strictly"),
    ([-10, -20, -30], [8, 10, 10], "rise strictly"),
    ([-30, -20, -10], [10, float("nan"), 8], "not finite"),
    ([-30, -20, -10], [10, 9.5, 8], "small-signal"),
])
def test_bad_sweeps_fail(levels, gains, message):
    with pytest.raises(MeasurementError, match=message):
        compression.compression_point(levels, gains)


def test_gain_needs_positive_amplitudes():
    with pytest.raises(MeasurementError):
        compression.gain_db(0.0, 1.0)
    assert compression.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
