# ----------------------------------------------------------------------------
# test_agreement.py    Model against transistors over the band
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from goslna import agreement, decks, fit, tone

FREQUENCY = np.linspace(7.2e9, 8.5e9, 131)
REFERENCE = 28.5 - 0.8 * ((FREQUENCY - 7.85e9) / 0.65e9) ** 2


def bump(at, height, width=50e6):
    return height * np.exp(-((FREQUENCY - at) / width) ** 2)


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

def test_identical_curves_agree():
    assert agreement.band_error(FREQUENCY, REFERENCE, FREQUENCY, REFERENCE)[0] == 0.0


def test_offset_curve_gives_its_offset():
    worst, _ = agreement.band_error(FREQUENCY, REFERENCE + 0.37, FREQUENCY, REFERENCE)
    assert worst == pytest.approx(0.37)


@pytest.mark.parametrize("low, high, expected", [(0.2, -0.35, (0.35, 8.3e9)),
                                                 (-0.35, 0.2, (0.35, 7.4e9)),
                                                 (0.45, 0.1, (0.45, 7.4e9)),
                                                 (0.1, 0.45, (0.45, 8.3e9))])
def test_worst_is_found_in_either_half(low, high, expected):
    model = REFERENCE + bump(7.4e9, low) + bump(8.3e9, high)
    worst, where = agreement.band_error(FREQUENCY, model, FREQUENCY, REFERENCE)
    assert worst == pytest.approx(expected[0])
    assert where == pytest.approx(expected[1])


def test_error_is_the_same_either_way_round():
    model = REFERENCE + bump(7.6e9, -0.6)
    forward = agreement.band_error(FREQUENCY, model, FREQUENCY, REFERENCE)
    backward = agreement.band_error(FREQUENCY, REFERENCE, FREQUENCY, model)
    assert forward == backward
    assert forward[0] == pytest.approx(0.6)


def test_band_edges_count():
    model = REFERENCE.copy()
    model[0] += 0.8
    model[-1] -= 0.3
    assert agreement.band_error(FREQUENCY, model, FREQUENCY, REFERENCE) == (
        pytest.approx(0.8), pytest.approx(7.2e9))


# ----------------------------------------------------------------------------
# Grids that do not match
# ----------------------------------------------------------------------------

def test_curves_of_different_length_fail():
    with pytest.raises(fit.FitError):
        agreement.band_error(FREQUENCY[:-1], REFERENCE[:-1], FREQUENCY, REFERENCE)


def test_shifted_grid_fails():
    with pytest.raises(fit.FitError):
        agreement.band_error(FREQUENCY + 10e6, REFERENCE, FREQUENCY, REFERENCE)


def test_frequencies_and_gains_of_different_length_fail():
    with pytest.raises(fit.FitError):
        agreement.band_error(FREQUENCY[:-1], REFERENCE, FREQUENCY, REFERENCE)


def test_gain_that_is_not_finite_fails():
    model = REFERENCE.copy()
    model[40] = np.nan
    with pytest.raises(fit.FitError):
        agreement.band_error(FREQUENCY, model, FREQUENCY, REFERENCE)


# ----------------------------------------------------------------------------
# Curves from the deck
# ----------------------------------------------------------------------------

def deck_writing(monkeypatch, text):
    def deck_figures(corner, name, code, expected, *arguments, **keywords):
        assert name == "model_band"
        for written in keywords["writes"]:
            (corner.folder / written).unlink(missing_ok=True)
        (corner.folder / agreement.BAND_FILE).write_text(text)
        return {}

    monkeypatch.setattr(decks, "deck_figures", deck_figures)


def curve_text(frequency, gain):
    return "".join(f" {f:.9e}  {g:.9e}\n" for f, g in zip(frequency, gain))


def test_band_curve_is_read_and_kept(monkeypatch, tmp_path):
    deck_writing(monkeypatch, curve_text(FREQUENCY, REFERENCE))
    frequency, gain = agreement.band_curve(SimpleNamespace(folder=tmp_path), 7, "transistor_band")
    assert np.allclose(frequency, FREQUENCY) and np.allclose(gain, REFERENCE)
    assert (tmp_path / "transistor_band.txt").is_file()
    assert not (tmp_path / agreement.BAND_FILE).exists()


def test_both_curves_are_kept(monkeypatch, tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    deck_writing(monkeypatch, curve_text(FREQUENCY, REFERENCE + 0.2))
    agreement.band_curve(corner, 7, "model_band")
    deck_writing(monkeypatch, curve_text(FREQUENCY, REFERENCE))
    agreement.band_curve(corner, 7, "transistor_band")
    model = np.loadtxt(tmp_path / "model_band.txt")[:, 1]
    transistor = np.loadtxt(tmp_path / "transistor_band.txt")[:, 1]
    assert np.allclose(model - transistor, 0.2)


@pytest.mark.parametrize("frequency", [np.linspace(7.2e9, 8.5e9, 121), np.linspace(6e9, 10e9, 131)])
def test_band_curve_on_another_grid_fails(monkeypatch, tmp_path, frequency):
    deck_writing(monkeypatch, curve_text(frequency, np.full(frequency.size, 28.0)))
    with pytest.raises(tone.WaveformError):
        agreement.band_curve(SimpleNamespace(folder=tmp_path), 7, "model_band")


def test_garbled_band_curve_fails(monkeypatch, tmp_path):
    deck_writing(monkeypatch, curve_text(FREQUENCY, REFERENCE).replace("2.8", "2.8x", 1))
    with pytest.raises(tone.WaveformError):
        agreement.band_curve(SimpleNamespace(folder=tmp_path), 7, "model_band")
