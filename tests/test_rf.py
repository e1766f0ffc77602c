# ----------------------------------------------------------------------------
# test_rf.py   Known answers for passband, rejection, match and noise
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure import rf

F0 = 2.43e9
Q = 10.0


def resonance(freq, f0=F0, q=Q):
    return 1 / (1 + 1j * q * (freq / f0 - f0 / freq))


@pytest.fixture
def sweep():
    freq = np.linspace(1.9e9, 3.0e9, 4401)
    return freq, rf.db20(resonance(freq))


def test_centre_and_bandwidth_of_known_resonance(sweep):
    band = rf.passband(*sweep)
    edge = np.sqrt(10 ** 0.3 - 1)
    centre = F0 * np.sqrt(1 + edge ** 2 / (4 * Q * Q))
    assert band["centre_hz"] == pytest.approx(centre, abs=0.05e6)
    assert band["bandwidth_hz"] == pytest.approx(F0 * edge / Q, abs=0.05e6)
    assert band["peak_db"] == pytest.approx(0, abs=1e-3)
    assert band["gain_db"] == pytest.approx(rf.db20(resonance(centre)), abs=0.01)


def test_centre_follows_a_shifted_resonance():
    freq = np.linspace(1.9e9, 3.0e9, 4401)
    band = rf.passband(freq, rf.db20(resonance(freq, f0=2.2e9)))
    edge = np.sqrt(10 ** 0.3 - 1)
    assert band["centre_hz"] == pytest.approx(2.2e9 * np.sqrt(1 + edge ** 2 / (4 * Q * Q)), abs=0.05e6)


def test_rejection_sides_are_not_swapped(sweep):
    band = rf.passband(*sweep)
    low, high = rf.rejection(*sweep, band)
    centre = band["centre_hz"]
    assert low == pytest.approx(-rf.db20(resonance(centre - 300e6)), abs=0.01)
    assert high == pytest.approx(-rf.db20(resonance(centre + 300e6)), abs=0.01)
    assert low > high + 0.5


def test_rejection_outside_the_sweep_fails(sweep):
    freq, gain = sweep
    keep = freq < 2.6e9
    band = rf.passband(freq[keep], gain[keep])
    with pytest.raises(MeasureError):
        rf.rejection(freq[keep], gain[keep], band)


def test_missing_edge_fails():
    freq = np.linspace(2.4e9, 3.0e9, 601)
    with pytest.raises(MeasureError, match="lower"):
        rf.passband(freq, rf.db20(resonance(freq, f0=2.41e9)))


def test_garbled_sweep_fails():
    freq = np.linspace(1.9e9, 3.0e9, 11)
    gain = np.zeros(11)
    gain[4] = np.nan
    with pytest.raises(MeasureError):
        rf.passband(freq, gain)
    with pytest.raises(MeasureError):
        rf.passband(freq[::-1], np.zeros(11))


def test_coverage_of_known_centres_in_both_orders():
    centres = np.array([2.35, 2.37, 2.40, 2.45, 2.52]) * 1e9
    assert rf.coverage(centres, 2.36e9, 2.50e9) == pytest.approx(35e6)
    assert rf.coverage(centres[::-1], 2.36e9, 2.50e9) == pytest.approx(35e6)


def test_coverage_sees_a_band_edge():
    centres = np.array([2.40, 2.43, 2.46]) * 1e9
    assert rf.coverage(centres, 2.36e9, 2.50e9) == pytest.approx(40e6)


def test_largest_step_in_both_orders():
    centres = np.array([2.30, 2.34, 2.37, 2.42, 2.44, 2.49, 2.51, 2.60]) * 1e9
    assert rf.largest_step(centres, 2.36e9, 2.50e9) == pytest.approx(50e6)
    assert rf.largest_step(centres[::-1], 2.36e9, 2.50e9) == pytest.approx(50e6)


def test_largest_step_ignores_codes_outside_the_band():
    centres = np.array([2.00, 2.30, 2.37, 2.39, 2.41, 2.43, 2.45, 2.47, 2.49, 2.51, 2.90]) * 1e9
    assert rf.largest_step(centres, 2.36e9, 2.50e9) == pytest.approx(70e6)


def test_worst_match_within_the_window():
    freq = np.linspace(2.2e9, 2.7e9, 501)
    s11 = -20 + 15 * ((freq - 2.43e9) / 100e6) ** 2
    assert rf.worst_match(freq, s11, 2.43e9) == pytest.approx(-20 + 15 * 0.49, abs=0.01)
    assert rf.worst_match(freq, s11[::1] + 0 * freq, 2.43e9, span=10e6) == pytest.approx(-20 + 0.15, abs=0.01)
    with pytest.raises(MeasureError):
        rf.worst_match(freq, s11, 2.68e9)


def test_noise_figure_of_known_input_noise():
    source = 4 * rf.BOLTZMANN * rf.T0 * 50
    assert rf.noise_figure(np.sqrt(source)) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert rf.noise_figure(np.sqrt(3 * source)) == pytest.approx(10 * np.log10(4), abs=1e-6)
    assert rf.noise_figure(0.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        rf.noise_figure(np.nan)


def test_worst_picks_by_limit_in_both_orders():
    assert rf.worst([-2.0, -5.0, 1.0], "min") == -5.0
    assert rf.worst([1.0, -5.0, -2.0], "min") == -5.0
    assert rf.worst([3.1, 6.5, 4.0], "max") == 6.5
    assert rf.worst([4.0, 6.5, 3.1], "max") == 6.5
    with pytest.raises(MeasureError):
        rf.worst([], "max")
    with pytest.raises(MeasureError):
        rf.worst([1.0, float("nan")], "max")


def test_nearest_code():
    centres = [2.30e9, 2.35e9, 2.41e9, np.nan, 2.50e9]
    assert rf.nearest_code(centres, 2.40e9) == 2
    assert rf.nearest_code(centres[::-1], 2.40e9) == 2
