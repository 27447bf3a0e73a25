# ----------------------------------------------------------------------------
# test_decks.py    Figures computed from the bench decks
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from goslna import decks, tone


def test_largest_step_either_order():
    gains = [20.0, 20.9, 21.7, 23.0, 23.5]
    assert decks.max_step(gains) == pytest.approx(1.3)
    assert decks.max_step(gains[::-1]) == pytest.approx(1.3)


def test_largest_step_needs_two_codes():
    with pytest.raises(ValueError):
        decks.max_step([20.0])


def test_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 1.0, 3.0])
    assert decks.window_mean(time, values, 0.5, 2.5) == pytest.approx(1.5)


def test_mean_outside_the_waveform_fails():
    with pytest.raises(tone.WaveformError):
        decks.window_mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_supply_power_of_a_known_pulse():
    # 100 uA off, 4.5 mA for 30 ns of the period starting at 10 ns
    time = np.array([0, 10e-9, 10.001e-9, 40e-9, 40.001e-9, 1.01e-6])
    current = np.array([100e-6, 100e-6, 4.5e-3, 4.5e-3, 100e-6, 100e-6])
    figures = decks.supply_figures(time, current, 1.2)
    expected = 1.2 * (100e-6 + 0.03 * 4.4e-3) * 1e6
    assert figures["average_uw"] == pytest.approx(expected, rel=0.002)
    assert figures["on_ma"] == pytest.approx(4.5)
    assert figures["off_ua"] == pytest.approx(100.0)


def test_exponent_of_a_square_law():
    currents = np.array([10.0, 12.0, 15.0, 20.0])
    gains = 20 * np.log10(currents ** 0.8)
    assert np.allclose(decks.exponent_steps(gains, currents), 0.8)


def test_exponent_needs_rising_current():
    with pytest.raises(ValueError):
        decks.exponent_steps([20.0, 21.0], [12.0, 10.0])


def port_voltages(return_bounce):
    """Ports driven 1 V differentially on top of 0.2 V common mode, over returns that move."""
    source, load = return_bounce
    v = {"rfp": source + 0.2 + 0.5, "rfn": source + 0.2 - 0.5, "sref": source,
         "outp": load + 0.2 + 0.5, "outn": load + 0.2 - 0.5, "tref": load}
    v.update({"sp": v["rfp"] + 0.05, "sn": v["rfn"] - 0.05, "op": v["outp"], "on": v["outn"]})
    return {name: np.array([value]) for name, value in v.items()}


@pytest.mark.parametrize("bounce", [(0.0, 0.0), (0.3, 0.0), (0.0, -0.7)])
def test_port_voltages_are_taken_against_their_returns(bounce):
    v1, i1, v2, i2 = decks.port_quantities(port_voltages(bounce), -1)
    assert (v1[0], v2[0]) == (pytest.approx(1.0), pytest.approx(1.0))
    assert i1[0] == pytest.approx(0.05 / 50)
    v1, i1, v2, i2 = decks.port_quantities(port_voltages(bounce), 1)
    assert (v1[0], v2[0]) == (pytest.approx(0.2), pytest.approx(0.2))
    assert i1[0] == pytest.approx(0.0)


@pytest.mark.parametrize("low, high", [(26.4, 28.1), (27.9, 28.0)])
def test_flatness_is_the_band_spread(monkeypatch, low, high):
    def deck_figures(corner, name, code, expected, *arguments, **keywords):
        return {"gain_min_db": low, "gain_max_db": high, "gain_7g9_db": (low + high) / 2}

    monkeypatch.setattr(decks, "deck_figures", deck_figures)
    figures = decks.gain(None, SimpleNamespace(code=6))
    assert figures["flatness_db"] == pytest.approx(high - low)
    assert figures["flatness_db"] > 0
