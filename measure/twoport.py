# ----------------------------------------------------------------------------
# twoport.py   Touchstone input and two-port stability
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError


def _data_rows(text):
    rows = []
    for line in text.splitlines():
        line = line.split("!", 1)[0].strip()
        if line and not line.startswith("#"):
            rows.append(line.split())
    return rows


def read_touchstone(path):
    """A two-port read through scikit-rf, refused when the file is missing, empty or garbled."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such Touchstone file")
    text = path.read_text(errors="replace")
    if "#" not in text:
        raise MeasureError(f"{path}: no option line, so not a Touchstone file")
    rows = _data_rows(text)
    if not rows:
        raise MeasureError(f"{path}: the Touchstone file holds no data")
    for number, row in enumerate(rows, 1):
        if len(row) != 9:
            raise MeasureError(f"{path}: data row {number} has {len(row)} numbers, a two-port row has 9")
        try:
            [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}: data row {number} is not numeric") from None
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it: {error}") from None
    if network.nports != 2 or len(network.f) != len(rows):
        raise MeasureError(f"{path}: expected a two-port with {len(rows)} points")
    if not np.all(np.diff(network.f) > 0) or not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: frequencies must rise and every value must be finite")
    return network


def write_touchstone(path, freq, s):
    """A two-port written through scikit-rf, real and imaginary parts, 50 ohm."""
    path = Path(path)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return path.with_suffix(".s2p")


def mu(s):
    """Edwards-Sinsky mu of the input port at every frequency, from s of shape (n, 2, 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network, low=None, high=None):
    f = network.f
    inside = np.ones(len(f), dtype=bool)
    if low is not None:
        inside &= f >= low * (1 - 1e-9)
    if high is not None:
        inside &= f <= high * (1 + 1e-9)
    if not inside.any():
        raise MeasureError("mu_min: no frequency in the range")
    values = mu(network.s[inside])
    index = int(np.argmin(values))
    return float(values[index]), float(f[inside][index])
