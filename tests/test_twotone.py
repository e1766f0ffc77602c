# ----------------------------------------------------------------------------
# test_twotone.py   Known answers for the two-tone intercept
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.twotone import iip3

F1, F2 = 2.425e9, 2.435e9
GAIN, CUBIC = 10.0, -100.0


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 100 / 1e-3)


def run(amplitude, extra=0.0, first=F1, second=F2):
    time = np.arange(0, 300e-9, 1 / (F2 * 20))
    tones = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    out = GAIN * tones + CUBIC * tones ** 3 + extra * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    return iip3(time, out, first, second, dbm(amplitude))


def test_intercept_of_a_known_cubic():
    expected = dbm(np.sqrt(4 / 3 * GAIN / abs(CUBIC)))
    assert run(0.005) == pytest.approx(expected, abs=0.1)


def test_tone_order_does_not_matter():
    assert run(0.005, first=F2, second=F1) == pytest.approx(run(0.005), abs=1e-6)


def test_the_larger_product_sets_the_intercept():
    plain = run(0.005)
    upper_heavy = run(0.005, extra=3 * 0.75 * abs(CUBIC) * 0.005 ** 3)
    assert upper_heavy < plain - 0.5


def test_short_record_fails():
    time = np.arange(0, 50e-9, 1e-11)
    with pytest.raises(MeasureError):
        iip3(time, np.cos(2 * np.pi * F1 * time), F1, F2, -30)
