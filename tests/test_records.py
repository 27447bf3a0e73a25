# ----------------------------------------------------------------------------
# test_records.py    Measurements of the long records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from goslna import records


def test_power_and_amplitude():
    assert records.emf_amplitude(0.0) == pytest.approx(math.sqrt(0.8))
    assert records.available_dbm(records.emf_amplitude(-37.3)) == pytest.approx(-37.3)
    with pytest.raises(records.RecordError):
        records.available_dbm(0.0)


def test_compression_point_interpolates():
    power = [-30, -28, -26, -24, -22, -20]
    gain = [20.0, 20.0, 19.8, 19.5, 18.5, 17.0]
    assert records.compression_point(power, gain) == pytest.approx(-23.0)
    assert records.compression_point(power, gain, drop_db=2.0) == pytest.approx(-22.0 + 2.0 / 3)


def test_compression_point_refuses():
    with pytest.raises(records.RecordError):
        records.compression_point([-30, -28, -26], [20, 19.9, 19.8])
    with pytest.raises(records.RecordError):
        records.compression_point([-30, -26, -28], [20, 19, 18])
    with pytest.raises(records.RecordError):
        records.compression_point([-30, -28, -26], [20, float("nan"), 18])
    with pytest.raises(records.RecordError):
        records.compression_point([-30, -28], [20, 18])


def two_tone_wave(amplitude, linear, cubic, low=7.9e9, high=7.95e9):
    step = 2.5e-12
    time = np.arange(0, 24e-9, step)
    x = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    return time, linear * x - cubic * x ** 3


def test_intercept_of_a_cubic():
    linear, cubic = 20.0, 400.0
    amplitude = records.emf_amplitude(-45.0)
    time, wave = two_tone_wave(amplitude, linear, cubic)
    levels = records.two_tone_levels(time, wave, 7.9e9, 7.95e9, 3e-9, 20e-9)
    assert levels["im3_low"] == pytest.approx(0.75 * cubic * amplitude ** 3, rel=1e-3)
    assert levels["im3_high"] == pytest.approx(levels["im3_low"], rel=1e-3)
    fundamental, product = records.tone_and_product(levels)
    expected = records.available_dbm(math.sqrt(4 * linear / (3 * cubic)))
    assert records.intercept_dbm(-45.0, fundamental, product) == pytest.approx(expected, abs=0.05)


def test_worse_product_in_both_orders():
    levels = {"low": 1.0, "high": 3.0, "im3_low": 1e-3, "im3_high": 4e-3}
    assert records.tone_and_product(levels) == (2.0, 4e-3)
    levels.update(im3_low=4e-3, im3_high=1e-3)
    assert records.tone_and_product(levels) == (2.0, 4e-3)


def test_intercept_refuses():
    with pytest.raises(records.RecordError):
        records.intercept_dbm(-40, 1e-3, 2e-3)
    with pytest.raises(records.RecordError):
        records.intercept_dbm(-40, 0.0, 1e-6)
    time, wave = two_tone_wave(1e-3, 1, 1)
    with pytest.raises(records.RecordError):
        records.two_tone_levels(time, wave, 7.95e9, 7.9e9, 3e-9, 20e-9)
    with pytest.raises(records.RecordError):
        records.two_tone_levels(time, wave, 7.9e9, 7.95e9, 3e-9, 19.99e-9)


def pulse_train(sigma, carrier=7.9e9, symbols=4):
    step = 25e-12
    time = np.arange(0, symbols * 1e-6, step)
    local = time - 1e-6 * np.floor(time / 1e-6) - 7e-9
    return time, np.exp(-0.5 * (local / sigma) ** 2) * np.sin(2 * np.pi * carrier * time)


def test_band_of_a_gaussian_pulse_train():
    sigma = 0.4e-9
    time, wave = pulse_train(sigma)
    frequency, power = records.smoothed_spectrum(time, wave, 50e6)
    peak, width = records.band_at(frequency, power)
    # power falls as exp(-(f - f0)^2 / sigma_f^2), sigma_f = 1 / (2 pi sigma)
    expected = 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert peak == pytest.approx(7.9e9, abs=30e6)
    assert width == pytest.approx(expected, rel=0.04)


def test_band_refuses():
    frequency = np.linspace(0, 1, 11)
    with pytest.raises(records.RecordError):
        records.band_at(frequency, -np.abs(frequency - 0.5))
    with pytest.raises(records.RecordError):
        records.band_at(frequency, np.zeros(10))
    with pytest.raises(records.RecordError):
        records.smoothed_spectrum(np.arange(10) * 1.0, np.zeros(10), 1.0)
