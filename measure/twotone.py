# ----------------------------------------------------------------------------
# twotone.py   Third-order intercept from a two-tone record
# ----------------------------------------------------------------------------
import numpy as np

from measure import MeasureError


def tone_amplitude(time, signal, frequency):
    """Amplitude of one tone over a record of whole periods, by direct projection."""
    phase = 2 * np.pi * frequency * time
    return 2 * abs(np.mean(signal * np.exp(-1j * phase)))


def iip3(time, signal, f1, f2, input_dbm_per_tone, load=50.0, spacing_periods=1):
    """Input intercept in dBm from the output tones and the lower and upper IM3 products.

    The record is resampled on a uniform grid spanning a whole number of periods
    of the tone spacing, so every product falls on a bin. The worse side (the
    larger IM3 product) sets the result.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError("iip3: time must rise and match the signal")
    spacing = abs(f2 - f1)
    if spacing <= 0:
        raise MeasureError("iip3: the tones must differ")
    span = spacing_periods / spacing
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("iip3: the record is shorter than one period of the tone spacing")
    count = int(np.ceil(span * max(f1, f2) * 16))
    grid = time[-1] - span + np.arange(count) * span / count
    record = np.interp(grid, time, signal)

    def dbm(amplitude):
        if amplitude <= 0:
            raise MeasureError("iip3: a tone or product has zero amplitude")
        return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)

    fundamentals = [dbm(tone_amplitude(grid, record, f)) for f in (f1, f2)]
    products = [dbm(tone_amplitude(grid, record, f)) for f in (2 * f1 - f2, 2 * f2 - f1)]
    fundamental = min(fundamentals)
    product = max(products)
    return float(input_dbm_per_tone + (fundamental - product) / 2)
