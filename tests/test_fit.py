# ----------------------------------------------------------------------------
# test_fit.py   Known answers for the model parameter fits
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure import fit, rf

# Sub-bank of known law
BANK = dict(overlap=12e-15, oxide=40e-15, threshold=0.36, slope=0.042)
OVERDRIVE = np.linspace(-0.3, 0.9, 61)

# LNA of known two-port, near the drawn one
LNA = dict(lna_input_resistance=45.0, lna_input_inductance=9.0e-9, lna_input_capacitance=0.55e-12,
           lna_input_shunt_capacitance=60e-15, lna_drain_capacitance=220e-15, lna_drain_conductance=1.5e-3,
           lna_output_capacitance=25e-15, lna_transconductance=0.04, lna_transconductance_delay=15e-12,
           lna_drain_inductance=6.4e-9, lna_drain_coil_resistance=6.5, lna_drain_resistance=760.0,
           lna_match_capacitance=0.46e-12, lna_output_inductance=9.3e-9, lna_output_coil_resistance=9.5,
           lna_output_resistance=1100.0)
KNOWN = ("lna_drain_inductance", "lna_drain_coil_resistance", "lna_drain_resistance", "lna_match_capacitance",
         "lna_output_inductance", "lna_output_coil_resistance", "lna_output_resistance")
FREQ = np.linspace(1.8e9, 3.2e9, 141)


def lna_sparameters(p):
    return (fit.reflection(fit.lna_input_impedance(FREQ, p)), fit.lna_s21(FREQ, p),
            fit.reflection(1 / fit.lna_output_admittance(FREQ, p)))


# ----------------------------------------------------------------------------
# DAC string
# ----------------------------------------------------------------------------

def test_string_taps_of_a_known_string():
    top, units = 1.175, 48
    taps = np.array([12, 14, 15, 44, 7, 19])
    assert list(fit.string_taps(top * taps / units + 1e-4, top, units)) == list(taps)


def test_voltage_between_taps_fails():
    with pytest.raises(MeasureError, match="units from the nearest"):
        fit.string_taps([1.175 * 12.5 / 48], 1.175, 48)
    with pytest.raises(MeasureError):
        fit.string_taps([], 1.175, 48)
    with pytest.raises(MeasureError):
        fit.string_taps([0.3, np.nan], 1.175, 48)


def test_code_taps_of_the_drawn_tree():
    taps = np.concatenate([[12], 13 + np.arange(1, 32)])
    assert fit.code_taps(taps) == (12, 13)


def test_code_that_skips_a_tap_fails():
    taps = np.concatenate([[12], 13 + np.arange(1, 32)])
    taps[15] = taps[16]
    with pytest.raises(MeasureError, match="code 15"):
        fit.code_taps(taps)


# ----------------------------------------------------------------------------
# C-V law
# ----------------------------------------------------------------------------

def test_channel_law_limits():
    low = fit.channel_capacitance(-2.0, **BANK)
    high = fit.channel_capacitance(20.0, **BANK)
    assert low == pytest.approx(BANK["overlap"], rel=1e-6)
    assert high == pytest.approx(BANK["overlap"] + BANK["oxide"], rel=0.01)
    centre = fit.channel_capacitance(BANK["threshold"], **BANK)
    assert centre == pytest.approx(BANK["overlap"] + BANK["oxide"] * np.log(2) / (1 + np.log(2)), rel=1e-9)
    screened = fit.depleted_capacitance(np.array([-2.0, 20.0]), BANK["oxide"], BANK["threshold"], BANK["slope"])
    assert screened[0] == pytest.approx(BANK["oxide"], rel=1e-6)
    assert screened[1] < 0.05 * BANK["oxide"]


def test_channel_fit_recovers_a_known_sub_bank():
    law = fit.fit_channel(OVERDRIVE, fit.channel_capacitance(OVERDRIVE, **BANK))
    assert law["overlap"] == pytest.approx(BANK["overlap"], rel=0.01)
    assert law["oxide"] == pytest.approx(BANK["oxide"], rel=0.01)
    assert law["threshold"] == pytest.approx(BANK["threshold"], abs=2e-3)
    assert law["slope"] == pytest.approx(BANK["slope"], rel=0.02)
    assert law["error"] < 1e-17


def test_incline_grows_with_the_overdrive_in_strong_inversion():
    steep = dict(BANK, incline=8e-15)
    rise = fit.channel_capacitance(1.2, **steep) - fit.channel_capacitance(0.8, **steep)
    flat = fit.channel_capacitance(1.2, **BANK) - fit.channel_capacitance(0.8, **BANK)
    assert rise - flat == pytest.approx(8e-15 * 0.4, rel=0.01)
    assert fit.channel_capacitance(-2.0, **steep) == pytest.approx(BANK["overlap"], rel=1e-6)


def test_channel_fit_recovers_an_incline_and_finds_none_where_there_is_none():
    steep = dict(BANK, incline=6e-15)
    law = fit.fit_channel(OVERDRIVE, fit.channel_capacitance(OVERDRIVE, **steep))
    assert law["incline"] == pytest.approx(6e-15, rel=0.05)
    assert law["oxide"] == pytest.approx(BANK["oxide"], rel=0.02)
    assert fit.fit_channel(OVERDRIVE, fit.channel_capacitance(OVERDRIVE, **BANK))["incline"] < 0.1e-15


def test_channel_fit_in_either_order_and_shift():
    reversed_law = fit.fit_channel(OVERDRIVE[::-1], fit.channel_capacitance(OVERDRIVE[::-1], **BANK))
    assert reversed_law["threshold"] == pytest.approx(BANK["threshold"], abs=2e-3)
    shifted = dict(BANK, threshold=0.18)
    assert fit.fit_channel(OVERDRIVE, fit.channel_capacitance(OVERDRIVE, **shifted))["threshold"] == \
        pytest.approx(0.18, abs=2e-3)


def test_channel_fit_of_flat_empty_or_garbled_data_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        fit.fit_channel(OVERDRIVE, np.full(len(OVERDRIVE), 30e-15))
    with pytest.raises(MeasureError):
        fit.fit_channel([], [])
    garbled = fit.channel_capacitance(OVERDRIVE, **BANK)
    garbled[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_channel(OVERDRIVE, garbled)
    with pytest.raises(MeasureError):
        fit.fit_channel(OVERDRIVE[:-1], fit.channel_capacitance(OVERDRIVE, **BANK))


def test_linear_fit_of_known_coefficients():
    x = np.linspace(0, 1, 11)
    coefficients, error = fit.fit_linear([np.ones(11), x], 2.0 + 3.0 * x, "test")
    assert coefficients == pytest.approx([2.0, 3.0])
    assert error < 1e-12
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_linear([np.ones(2), x[:2], x[:2] ** 2], 1 + x[:2], "test")
    with pytest.raises(MeasureError, match="every column"):
        fit.fit_linear([np.ones(11), x[:5]], 2.0 + 3.0 * x, "test")


# ----------------------------------------------------------------------------
# Coils
# ----------------------------------------------------------------------------

def test_coil_of_known_impedance():
    omega = 2 * np.pi * 2.43e9
    inductance, resistance = fit.coil(2.43e9, 10.2 + 1j * omega * 10e-9)
    assert inductance == pytest.approx(10e-9)
    assert resistance == pytest.approx(10.2)
    with pytest.raises(MeasureError, match="inductive"):
        fit.coil(2.43e9, 10.2 - 1j * omega * 10e-9)
    with pytest.raises(MeasureError):
        fit.coil(2.43e9, complex(np.nan, 1.0))


# ----------------------------------------------------------------------------
# LNA two-port
# ----------------------------------------------------------------------------

def test_lna_fit_recovers_a_known_two_port():
    s11, s21, s22 = lna_sparameters(LNA)
    known = {name: LNA[name] for name in KNOWN}
    known["lna_input_inductance"] = 10e-9
    p, errors = fit.fit_lna(FREQ, s11, s21, s22, known)
    for name in fit.INPUT + fit.OUTPUT + fit.FORWARD:
        assert p[name] == pytest.approx(LNA[name], rel=0.02), name
    for error in errors.values():
        assert np.max(error) < 0.01


def test_lna_gain_of_the_known_two_port():
    gain = rf.db20(fit.lna_s21(FREQ, LNA))
    assert 10 < np.max(gain) < 20
    doubled = rf.db20(fit.lna_s21(FREQ, dict(LNA, lna_transconductance=0.08)))
    assert doubled - gain == pytest.approx(np.full(len(FREQ), 20 * np.log10(2)), abs=1e-9)


def test_lna_fit_of_garbled_input_fails():
    s11, s21, s22 = lna_sparameters(LNA)
    known = {name: LNA[name] for name in KNOWN}
    garbled = s21.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_lna(FREQ, s11, garbled, s22, known)
    with pytest.raises(MeasureError):
        fit.fit_lna(FREQ[:-1], s11, s21, s22, known)
    with pytest.raises(MeasureError):
        fit.fit_lna([], [], [], [], known)
