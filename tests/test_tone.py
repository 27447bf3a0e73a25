# ----------------------------------------------------------------------------
# test_tone.py    Tone amplitude, envelope and settling
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from goslna import tone

CASES = Path(__file__).parent / "cases"
FREQUENCY = 7.9e9
STEP = 2.5e-12


def grid(stop):
    return np.arange(0, stop, STEP)


def test_amplitude_of_a_known_tone():
    time = grid(4e-9)
    wave = 3e-3 * np.sin(2 * math.pi * FREQUENCY * time + 0.7) + 0.02 \
        + 1e-3 * np.sin(2 * math.pi * 2 * FREQUENCY * time)
    amplitude = tone.tone_amplitude(time, wave, FREQUENCY, 1.5e-9, 10)
    assert amplitude == pytest.approx(3e-3, rel=0.01)


def test_amplitude_window_outside_fails():
    time = grid(2e-9)
    with pytest.raises(tone.WaveformError):
        tone.tone_amplitude(time, np.sin(time), FREQUENCY, 1.5e-9, 10)


def test_amplitude_uneven_steps_fail():
    time = np.sort(np.random.default_rng(3).uniform(0, 4e-9, 1500))
    with pytest.raises(tone.WaveformError):
        tone.tone_amplitude(time, np.sin(time), FREQUENCY, 1.5e-9, 10)


def test_amplitude_not_a_number_fails():
    time = grid(4e-9)
    wave = np.sin(2 * math.pi * FREQUENCY * time)
    wave[100] = np.nan
    with pytest.raises(tone.WaveformError):
        tone.tone_amplitude(time, wave, FREQUENCY, 1.5e-9, 10)


def control_ramp(time, start, rise, high):
    return np.clip((time - start) / rise, 0, 1) * high


def rising_tone(time, edge, tau, amplitude=1e-2):
    shape = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    return amplitude * shape * np.sin(2 * math.pi * FREQUENCY * time)


@pytest.mark.parametrize("tau", [0.5e-9, 1.5e-9])
def test_settling_of_an_exponential_rise(tau):
    time = grid(31e-9)
    control = control_ramp(time, 1e-9, 100e-12, 1.2)
    edge = 1.05e-9
    settled, final = tone.settle_time(time, control, rising_tone(time, edge, tau),
                                      FREQUENCY, 1.2, (20e-9, 30e-9))
    assert settled == pytest.approx(tau * math.log(10), abs=0.1e-9)
    assert final == pytest.approx(1e-2, rel=0.01)


def test_settling_of_an_overshoot():
    time = grid(31e-9)
    edge = 1.05e-9
    shape = np.where(time > edge, 1 + 0.5 * np.exp(-(time - edge) / 2e-9), 0.0)
    wave = 1e-2 * shape * np.sin(2 * math.pi * FREQUENCY * time)
    settled, _ = tone.settle_time(time, control_ramp(time, 1e-9, 100e-12, 1.2), wave,
                                  FREQUENCY, 1.2, (20e-9, 30e-9))
    assert settled == pytest.approx(2e-9 * math.log(5), abs=0.1e-9)


def test_settling_measured_from_the_edge_not_from_zero():
    time = grid(31e-9)
    wave = rising_tone(time, 6.05e-9, 1e-9)
    settled, _ = tone.settle_time(time, control_ramp(time, 6e-9, 100e-12, 1.2), wave,
                                  FREQUENCY, 1.2, (20e-9, 30e-9))
    assert settled == pytest.approx(1e-9 * math.log(10), abs=0.1e-9)


def test_falling_control_is_refused():
    time = grid(31e-9)
    control = 1.2 - control_ramp(time, 1e-9, 100e-12, 1.2)
    with pytest.raises(tone.WaveformError, match="rising"):
        tone.settle_time(time, control, rising_tone(time, 1.05e-9, 1e-9),
                         FREQUENCY, 1.2, (20e-9, 30e-9))


def test_control_that_never_rises_is_refused():
    time = grid(31e-9)
    with pytest.raises(tone.WaveformError):
        tone.settle_time(time, np.zeros_like(time), rising_tone(time, 1.05e-9, 1e-9),
                         FREQUENCY, 1.2, (20e-9, 30e-9))


def test_silent_output_is_refused():
    time = grid(31e-9)
    with pytest.raises(tone.WaveformError, match="no tone"):
        tone.settle_time(time, control_ramp(time, 1e-9, 100e-12, 1.2), np.zeros_like(time),
                         FREQUENCY, 1.2, (20e-9, 30e-9))


def test_envelope_of_a_steady_tone():
    time = grid(5e-9)
    shape = tone.envelope(time, 2e-3 * np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY)
    inner = shape[np.isfinite(shape)]
    assert inner.size > 1000
    assert np.allclose(inner, 2e-3, rtol=0.02)


def test_garbled_file_fails():
    with pytest.raises(tone.WaveformError):
        tone.read_columns(CASES / "probe_garbled.txt", ["vout"])


def test_file_with_wrong_columns_fails():
    with pytest.raises(tone.WaveformError):
        tone.read_columns(CASES / "probe_short_columns.txt", ["vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.WaveformError):
        tone.read_columns(tmp_path / "absent.txt", ["vout"])
