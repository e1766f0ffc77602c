# ----------------------------------------------------------------------------
# test_twoport.py   Known answers for stability and Touchstone input
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError
from measure.twoport import mu, mu_min, read_touchstone, write_touchstone


def matrix(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_mu_of_known_two_ports():
    assert mu(matrix(0.5, 0, 2, 0.5))[0] == pytest.approx(2.0)
    assert mu(matrix(0.5, 0.5, 2, 0.5))[0] == pytest.approx(0.4)


def test_mu_does_not_swap_the_ports():
    forward = mu(matrix(0.1, 0.2, 2, 0.8))[0]
    reverse = mu(matrix(0.8, 0.2, 2, 0.1))[0]
    assert forward == pytest.approx(0.99 / (0.8 + 0.32 * 0.1 + 0.4))
    assert reverse == pytest.approx(0.36 / (0.1 + 0.32 * 0.8 + 0.4))


def test_touchstone_round_trip(tmp_path):
    freq = np.array([1e9, 2e9, 3e9])
    s = np.concatenate([matrix(0.5, 0, 2, 0.5), matrix(0.5, 0.5, 2, 0.5), matrix(0.1, 0.01, 1j, 0.2)])
    path = write_touchstone(tmp_path / "amp.s2p", freq, s)
    network = read_touchstone(path)
    assert np.allclose(network.f, freq)
    assert np.allclose(network.s, s)
    value, where = mu_min(network)
    assert value == pytest.approx(0.4) and where == pytest.approx(2e9)
    assert mu_min(network, low=2.5e9)[1] == pytest.approx(3e9)


def test_written_case_reads():
    network = read_touchstone(CASES / "series_10_ohm.s2p")
    assert network.s[0, 0, 0] == pytest.approx(10 / 110, abs=1e-6)
    assert network.s[0, 1, 0] == pytest.approx(100 / 110, abs=1e-6)
    assert mu_min(network)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["truncated.s2p", "garbled.s2p", "empty.s2p", "absent.s2p"])
def test_bad_touchstone_fails(name):
    with pytest.raises(MeasureError):
        read_touchstone(CASES / name)
