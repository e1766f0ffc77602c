# ----------------------------------------------------------------------------
# rf.py   Passband, rejection, match and noise figures
# ----------------------------------------------------------------------------
import numpy as np

from measure import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def db20(values):
    return 20 * np.log10(np.abs(values))


def _checked(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 3:
        raise MeasureError(f"{what}: frequency and data must be equal 1-D arrays of three points or more")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError(f"{what}: frequencies must rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: data holds values that are not finite")
    return freq, values


def _crossing(freq, level, start, step, threshold):
    """Frequency where level falls through threshold, walking from index start by step."""
    index = start
    while 0 <= index + step < len(freq):
        here, there = level[index], level[index + step]
        if there < threshold <= here:
            share = (here - threshold) / (here - there)
            return freq[index] + share * (freq[index + step] - freq[index])
        index += step
    return None


def passband(freq, gain_db, low=None, high=None):
    """Peak, -3 dB edges and centre of the passband whose peak lies in [low, high].

    The centre is the midpoint of the two -3 dB edges around the peak.
    """
    freq, gain_db = _checked(freq, gain_db, "passband")
    gain_db = np.real(gain_db).astype(float)
    window = np.ones(len(freq), dtype=bool)
    if low is not None:
        window &= freq >= low
    if high is not None:
        window &= freq <= high
    if not window.any():
        raise MeasureError("passband: no point in the search window")
    peak = int(np.flatnonzero(window)[np.argmax(gain_db[window])])
    threshold = gain_db[peak] - 3.0
    lower = _crossing(freq, gain_db, peak, -1, threshold)
    upper = _crossing(freq, gain_db, peak, +1, threshold)
    if lower is None or upper is None:
        raise MeasureError(f"passband: no -3 dB edge on the {'lower' if lower is None else 'upper'} side "
                           f"of the peak at {freq[peak] / 1e9:.4f} GHz within the sweep")
    centre = 0.5 * (lower + upper)
    return {
        "peak_hz": float(freq[peak]),
        "peak_db": float(gain_db[peak]),
        "lower_hz": float(lower),
        "upper_hz": float(upper),
        "centre_hz": float(centre),
        "bandwidth_hz": float(upper - lower),
        "gain_db": float(np.interp(centre, freq, gain_db)),
    }


def level_at(freq, gain_db, at):
    freq, gain_db = _checked(freq, gain_db, "level_at")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"level_at: {at / 1e9:.4f} GHz is outside the sweep "
                           f"{freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz")
    return float(np.interp(at, freq, np.real(gain_db)))


def rejection(freq, gain_db, band, offset=300e6):
    """Rejection below and above the centre, in dB under the passband peak."""
    low = band["peak_db"] - level_at(freq, gain_db, band["centre_hz"] - offset)
    high = band["peak_db"] - level_at(freq, gain_db, band["centre_hz"] + offset)
    return low, high


def worst_match(freq, s11_db, centre, span=70e6):
    """Highest S11 in dB within span of the centre."""
    freq, s11_db = _checked(freq, s11_db, "worst_match")
    if centre - span < freq[0] or centre + span > freq[-1]:
        raise MeasureError("worst_match: the window around the centre leaves the sweep")
    inside = (freq >= centre - span) & (freq <= centre + span)
    edges = [level_at(freq, s11_db, centre - span), level_at(freq, s11_db, centre + span)]
    return float(max(np.max(np.real(s11_db[inside]), initial=-np.inf), *edges))


def coverage(centres, low, high):
    """Largest distance from a channel in [low, high] to the nearest centre."""
    centres = np.sort(np.asarray(centres, dtype=float))
    if len(centres) == 0 or not np.all(np.isfinite(centres)):
        raise MeasureError("coverage: no finite centre")
    candidates = [low, high]
    candidates += [0.5 * (a + b) for a, b in zip(centres[:-1], centres[1:]) if low <= 0.5 * (a + b) <= high]
    return float(max(np.min(np.abs(centres - point)) for point in candidates))


def largest_step(centres, low, high):
    """Largest step between adjacent codes whose centres reach into [low, high]."""
    centres = np.asarray(centres, dtype=float)
    if len(centres) < 2 or not np.all(np.isfinite(centres)):
        raise MeasureError("largest_step: two finite centres or more are needed")
    steps = [abs(b - a) for a, b in zip(centres[:-1], centres[1:])
             if max(a, b) >= low and min(a, b) <= high]
    if not steps:
        raise MeasureError("largest_step: no pair of codes reaches into the band")
    return float(max(steps))


def nearest_code(centres, target):
    centres = np.asarray(centres, dtype=float)
    if len(centres) == 0 or not np.any(np.isfinite(centres)):
        raise MeasureError("nearest_code: no finite centre")
    distance = np.where(np.isfinite(centres), np.abs(centres - target), np.inf)
    return int(np.argmin(distance))


def noise_figure(input_noise, source_resistance=50.0):
    """Noise figure in dB from input-referred noise voltage density (V/rtHz) of a noiseless source.

    The input noise is referred to the open-circuit voltage of the source, so the
    source's own noise at 290 K is 4 k T0 R.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if not np.all(np.isfinite(input_noise)) or np.any(input_noise < 0):
        raise MeasureError("noise_figure: input noise must be finite and not negative")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_resistance))


def worst(values, kind):
    """The worst of several figures: the largest for kind 'max' limits, the smallest for 'min'."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("worst: every figure must be a finite number")
    return max(values) if kind == "max" else min(values)
