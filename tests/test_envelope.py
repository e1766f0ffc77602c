# ----------------------------------------------------------------------------
# test_envelope.py   Known answers for envelope and settling
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import envelope, first_rise, settle_time

CARRIER = 2.4e9


def record(amplitude, stop=1.5e-6):
    time = np.sort(np.concatenate([np.arange(0, stop, 1 / (CARRIER * 25)), [stop]]))
    return time, amplitude(time) * np.sin(2 * np.pi * CARRIER * time + 0.3)


def test_envelope_of_a_steady_tone():
    time, signal = record(lambda t: 0.02 + 0 * t)
    centres, level = envelope(time, signal, CARRIER)
    assert np.allclose(level, 0.02, rtol=2e-3)
    assert centres[0] > 0


def test_settling_of_known_exponential():
    tau = 200e-9
    time, signal = record(lambda t: 0.01 * (1 - 0.5 * np.exp(-t / tau)))
    centres, level = envelope(time, signal, CARRIER)
    result = settle_time(centres, 20 * np.log10(level), 20 * np.log10(0.01), 1.0, start=0.0)
    expected = -tau * np.log((1 - 10 ** (-1 / 20)) / 0.5)
    assert result == pytest.approx(expected, abs=3e-9)


def test_settling_counts_from_the_start():
    time, signal = record(lambda t: np.where(t < 600e-9, 0.001, 0.01))
    centres, level = envelope(time, signal, CARRIER)
    result = settle_time(centres, 20 * np.log10(level + 1e-12), 20 * np.log10(0.01), 1.0, start=100e-9)
    assert result == pytest.approx(500e-9, abs=3e-9)


def test_settling_from_above_is_caught():
    time, signal = record(lambda t: np.where(t < 300e-9, 0.03, 0.01))
    centres, level = envelope(time, signal, CARRIER)
    assert settle_time(centres, 20 * np.log10(level), -40.0, 1.0) == pytest.approx(300e-9, abs=3e-9)


def test_unsettled_record_fails():
    time, signal = record(lambda t: 0.01 * (1 - np.exp(-t / 5e-6)))
    centres, level = envelope(time, signal, CARRIER)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(centres, 20 * np.log10(level), -40.0, 1.0)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        envelope(np.array([0.0, 1e-10]), np.array([0.0, 1.0]), CARRIER)
    with pytest.raises(MeasureError):
        envelope(np.array([0.0, 2e-9, 1e-9]), np.zeros(3), CARRIER)


def test_first_rise_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    wave = np.clip((time - 2e-9) / 4e-9, 0, 1) * 1.2
    assert first_rise(time, wave, 0.6) == pytest.approx(4e-9)
    assert first_rise(time, wave, 1.5) is None


def test_first_rise_skips_a_pulse_before_the_start():
    time = np.linspace(0, 10e-9, 11)
    wave = np.where(time == 1e-9, 1.2, 0.0) + np.clip((time - 6e-9) / 2e-9, 0, 1) * 1.2
    assert first_rise(time, wave, 0.6) == pytest.approx(0.5e-9)
    assert first_rise(time, wave, 0.6, after=3e-9) == pytest.approx(7e-9)
    assert first_rise(time, wave, 1.5) is None
