# ----------------------------------------------------------------------------
# envelope.py   Carrier envelope and settling time
# ----------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline

from measure import MeasureError


def envelope(time, signal, carrier, periods=4, samples_per_period=32):
    """Amplitude of the carrier component, averaged over a whole number of periods.

    The record is resampled on a uniform grid by a cubic spline, mixed down by the carrier and
    averaged over a sliding window, so the double-frequency term cancels.
    Returns the window centres and the amplitude at each.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("envelope: time must rise and match the signal")
    step = 1.0 / (carrier * samples_per_period)
    width = periods * samples_per_period
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 2 * width:
        raise MeasureError("envelope: the record is shorter than two averaging windows")
    mixed = CubicSpline(time, signal)(grid) * np.exp(-2j * np.pi * carrier * grid)
    sums = np.cumsum(np.concatenate([[0], mixed]))
    average = (sums[width:] - sums[:-width]) / width
    centres = grid[: len(average)] + 0.5 * (width - 1) * step
    return centres, 2 * np.abs(average)


def settle_time(time, level_db, final_db, tolerance_db=1.0, start=0.0):
    """Last time after start at which the level lies outside final +- tolerance.

    The level must end inside the band. Returns the time measured from start,
    interpolated to the crossing, or 0 when it never left the band.
    """
    time = np.asarray(time, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if time.shape != level_db.shape or len(time) < 2:
        raise MeasureError("settle_time: time and level must be equal arrays")
    after = time >= start
    if not after.any():
        raise MeasureError("settle_time: the record ends before the start")
    time, level_db = time[after], level_db[after]
    error = np.abs(level_db - final_db) - tolerance_db
    if error[-1] > 0:
        raise MeasureError(f"settle_time: the level ends {error[-1] + tolerance_db:.2f} dB from its final value, "
                           "so it has not settled within the record")
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def first_rise(time, wave, level, after=0.0):
    """First time at or after `after` that wave reaches level, interpolated, or None."""
    above = np.flatnonzero((wave >= level) & (time >= after))
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))
