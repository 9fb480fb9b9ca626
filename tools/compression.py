#!/usr/bin/env python3
"""Input 1 dB compression point from single-tone gains at rising input levels."""

import math

import numpy as np

from iip3 import MeasurementError

DROP_DB = 1.0
# the two lowest levels must agree this closely, or the sweep starts compressed
LINEAR_DB = 0.05


def compression_point(levels_dbm, gains_db, drop_db=DROP_DB, linear_db=LINEAR_DB):
    """Available input power at which the gain first falls drop_db below its small-signal value.

    The small-signal gain is the gain at the lowest level. The crossing is
    interpolated linearly in dB between the two levels around it.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1 or len(levels) < 3:
        raise MeasurementError("a compression sweep needs three or more levels, each with a gain")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a level or gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise strictly")
    if abs(gains[1] - gains[0]) > linear_db:
        raise MeasurementError(
            f"gain moves {gains[1] - gains[0]:+.3f} dB between the two lowest levels, "
            "so the sweep does not start small-signal")

    target = gains[0] - drop_db
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise MeasurementError(f"the gain never falls {drop_db:g} dB up to {levels[-1]:g} dBm")
    index = below[0]
    low, high = levels[index - 1], levels[index]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(low + fraction * (high - low))


def gain_db(output_amplitude, emf_amplitude):
    """Voltage gain from the source EMF, in dB."""
    if not (output_amplitude > 0 and emf_amplitude > 0):
        raise MeasurementError("an amplitude is not positive")
    return 20.0 * math.log10(output_amplitude / emf_amplitude)
