# ----------------------------------------------------------------------------
# test_fit.py    Fits behind the behavioural model's parameters
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from goslna import fit

CODES = list(range(16))
FREQUENCY = np.linspace(6e9, 10e9, 401)


def dac_currents(offset, weights):
    return [offset + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(weights))
            for code in CODES]


# ----------------------------------------------------------------------------
# DAC weights
# ----------------------------------------------------------------------------

def test_dac_weights_of_a_binary_dac():
    weights = [2.5e-6, 5e-6, 10e-6, 20e-6]
    offset, fitted, misfit = fit.bit_weights(CODES, dac_currents(32.5e-6, weights))
    assert offset == pytest.approx(32.5e-6, rel=1e-9)
    assert fitted == pytest.approx(weights, rel=1e-9)
    assert misfit < 1e-9


def test_dac_weights_find_a_halved_msb():
    weights = [2.5e-6, 5e-6, 10e-6, 10e-6]
    offset, fitted, _ = fit.bit_weights(CODES, dac_currents(32.5e-6, weights))
    assert fitted[3] == pytest.approx(10e-6, rel=1e-9)
    assert fitted[2] == pytest.approx(10e-6, rel=1e-9)
    assert offset == pytest.approx(32.5e-6, rel=1e-9)


def test_dac_weights_do_not_depend_on_code_order():
    weights = [2.4e-6, 5.1e-6, 9.8e-6, 20.3e-6]
    currents = dac_currents(30e-6, weights)
    forward = fit.bit_weights(CODES, currents)
    backward = fit.bit_weights(CODES[::-1], currents[::-1])
    assert backward[1] == pytest.approx(forward[1], rel=1e-9)
    assert backward[2] == pytest.approx(forward[2], rel=1e-6)


def test_dac_misfit_is_the_worst_code_in_either_order():
    currents = dac_currents(30e-6, [2.5e-6, 5e-6, 10e-6, 20e-6])
    bowed = list(currents)
    bowed[7] += 0.3e-6
    bowed[9] -= 0.1e-6
    misfit = fit.bit_weights(CODES, bowed)[2]
    assert fit.bit_weights(CODES[::-1], bowed[::-1])[2] == pytest.approx(misfit)
    assert 0.1e-6 / max(bowed) < misfit < 0.3e-6 / max(bowed)


def test_dac_with_a_bow_beyond_the_bound_fails():
    currents = dac_currents(30e-6, [2.5e-6, 5e-6, 10e-6, 20e-6])
    bowed = [current * (1 + 0.1 * math.sin(code)) for code, current in enumerate(currents)]
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES, bowed)


@pytest.mark.parametrize("codes, currents", [
    ([0, 1, 2, 4], [1.0, 2.0, 3.0, 5.0]),                         # too few codes
    (list(range(0, 16, 2)), [1.0 + code for code in range(0, 16, 2)]),  # bit 0 never set
    ([0, 1, 2, 4, 8, 8], [1.0, 2.0, 3.0, 5.0, 9.0, 9.0]),         # a code twice
    ([0, 1, 2, 4, 8.5], [1.0, 2.0, 3.0, 5.0, 9.0]),               # not a whole code
    ([0, 1, 2, 4, 16], [1.0, 2.0, 3.0, 5.0, 9.0]),                # outside 4 bits
    ([0, 1, 2, 4, 8], [1.0, 2.0, float("nan"), 5.0, 9.0]),        # not a number
    ([0, 1, 2, 4, 8], [1.0, 2.0, 3.0, 5.0]),                      # lengths differ
    ([0, 1, 2, 4, 8], ["a", "b", "c", "d", "e"]),                 # garbled
])
def test_dac_weights_refuse_bad_input(codes, currents):
    with pytest.raises(ValueError):
        fit.bit_weights(codes, currents)


# ----------------------------------------------------------------------------
# Bias law
# ----------------------------------------------------------------------------

def test_exponent_of_a_power_law():
    currents = np.geomspace(0.85e-3, 1.8e-3, 5)
    exponent, misfit = fit.power_exponent(currents, 0.0126 * (currents / 1.23e-3) ** 0.55)
    assert exponent == pytest.approx(0.55, rel=1e-9)
    assert misfit < 1e-9


def test_exponent_in_either_order():
    currents = np.geomspace(0.85e-3, 1.8e-3, 5)
    values = 0.0086 * (currents / 1e-3) ** 0.68
    assert fit.power_exponent(currents[::-1], values[::-1])[0] == pytest.approx(0.68)


def test_exponent_of_a_curved_law_fails():
    currents = np.geomspace(0.5e-3, 2e-3, 5)
    values = np.array([1.0, 3.0, 3.2, 3.3, 9.0])
    with pytest.raises(fit.FitError):
        fit.power_exponent(currents, values)


@pytest.mark.parametrize("currents, values", [
    ([1e-3, 2e-3], [1.0, 2.0]),                           # too few points
    ([1e-3, -2e-3, 3e-3], [1.0, 2.0, 3.0]),               # negative current
    ([1e-3, 2e-3, 3e-3], [1.0, 0.0, 3.0]),                # zero value
    ([1e-3, 1e-3, 1e-3], [1.0, 1.0, 1.0]),                # no span
    ([1e-3, 2e-3, float("inf")], [1.0, 2.0, 3.0]),        # not finite
])
def test_exponent_refuses_bad_input(currents, values):
    with pytest.raises(ValueError):
        fit.power_exponent(currents, values)


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

def rlc(frequency, r, f0, q):
    """Parallel RLC written from its elements, independent of tank_response."""
    omega = 2 * np.pi * frequency
    omega0 = 2 * np.pi * f0
    capacitance = q / (r * omega0)
    inductance = r / (q * omega0)
    return 1 / (1 / r + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_tank_of_an_exact_rlc():
    result = fit.tank_fit(FREQUENCY, rlc(FREQUENCY, 330.0, 8.25e9, 1.63))
    assert result["r"] == pytest.approx(330.0, rel=1e-6)
    assert result["f0"] == pytest.approx(8.25e9, rel=1e-6)
    assert result["q"] == pytest.approx(1.63, rel=1e-6)
    assert result["misfit_db"] < 1e-6


def test_tank_resonating_outside_the_band():
    result = fit.tank_fit(FREQUENCY, rlc(FREQUENCY, 400.0, 10.1e9, 2.0))
    assert result["f0"] == pytest.approx(10.1e9, rel=1e-6)
    assert result["q"] == pytest.approx(2.0, rel=1e-6)


def test_tank_r_is_exact_at_7g9():
    # a ripple of 0.3 dB over the band, which the tank form cannot follow
    ripple = 10 ** (0.3 / 20 * np.sin(2 * np.pi * (FREQUENCY - 7.3e9) / 0.5e9))
    impedance = rlc(FREQUENCY, 270.0, 7.75e9, 2.4) * ripple
    result = fit.tank_fit(FREQUENCY, impedance)
    fitted = fit.tank_response([7.9e9], result["r"], result["f0"], result["q"])[0]
    measured = abs(fit.sample_at(FREQUENCY, impedance, 7.9e9))
    assert abs(fitted) == pytest.approx(measured, rel=1e-9)
    assert 0.1 < result["misfit_db"] < fit.TANK_MISFIT_DB


def test_tank_response_is_its_own_rlc():
    assert np.allclose(fit.tank_response(FREQUENCY, 300.0, 7.9e9, 2.0),
                       rlc(FREQUENCY, 300.0, 7.9e9, 2.0))


def test_tank_with_its_sign_turned_fails():
    with pytest.raises(fit.FitError):
        fit.tank_fit(FREQUENCY, -rlc(FREQUENCY, 330.0, 8.25e9, 1.63))


def test_series_resonance_is_no_tank():
    omega = 2 * np.pi * FREQUENCY
    series = 50 + 1j * omega * 2e-9 + 1 / (1j * omega * 0.2e-12)
    with pytest.raises(fit.FitError):
        fit.tank_fit(FREQUENCY, series)


@pytest.mark.parametrize("frequency, impedance", [
    (FREQUENCY[:3], rlc(FREQUENCY[:3], 300.0, 7.9e9, 2.0)),              # too few
    (np.linspace(9e9, 10e9, 50), rlc(np.linspace(9e9, 10e9, 50), 300.0, 7.9e9, 2.0)),  # no band
    (FREQUENCY[::-1], rlc(FREQUENCY[::-1], 300.0, 7.9e9, 2.0)),          # falling frequency
    (FREQUENCY, np.where(FREQUENCY > 8e9, np.nan, 300.0)),               # not a number
    (FREQUENCY, np.zeros_like(FREQUENCY)),                               # no response
])
def test_tank_refuses_bad_input(frequency, impedance):
    with pytest.raises(ValueError):
        fit.tank_fit(frequency, impedance)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

FIRST = {"n0": 0.0, "n1": 0.35, "n2": 0.9, "d1": 0.32, "d2": 1.39}
SECOND = {"n0": 0.1, "n1": -0.2, "n2": 1.1, "d1": 0.47, "d2": 0.79}


def product(frequency, first, second):
    return fit.biquad_response(frequency, first) * fit.biquad_response(frequency, second)


def test_ladder_of_two_known_biquads():
    transfer = 2.7 * product(FREQUENCY, FIRST, SECOND)
    first, second, misfit = fit.ladder_fit(FREQUENCY, transfer)
    assert misfit < 1e-6
    assert np.allclose(product(FREQUENCY, first, second), transfer, rtol=1e-6)
    # each biquad keeps one pole pair, lower resonance first
    assert first["d2"] == pytest.approx(FIRST["d2"], rel=1e-6)
    assert first["d1"] == pytest.approx(FIRST["d1"], rel=1e-6)
    assert second["d2"] == pytest.approx(SECOND["d2"], rel=1e-6)
    assert second["d1"] == pytest.approx(SECOND["d1"], rel=1e-6)


def test_ladder_gain_is_shared_at_7g9():
    transfer = 2.7 * product(FREQUENCY, FIRST, SECOND)
    first, second, _ = fit.ladder_fit(FREQUENCY, transfer)
    one = abs(fit.biquad_response([7.9e9], first)[0])
    other = abs(fit.biquad_response([7.9e9], second)[0])
    assert one == pytest.approx(other, rel=1e-9)
    assert one * other == pytest.approx(abs(fit.sample_at(FREQUENCY, transfer, 7.9e9)), rel=1e-9)


def test_ladder_keeps_the_sign_of_the_transfer():
    transfer = -3.1 * product(FREQUENCY, FIRST, SECOND)
    first, second, _ = fit.ladder_fit(FREQUENCY, transfer)
    at = fit.sample_at(FREQUENCY, transfer, 7.9e9)
    fitted = complex(product([7.9e9], first, second)[0])
    assert fitted == pytest.approx(at, rel=1e-6)


def test_ladder_is_exact_at_7g9_under_a_small_tilt():
    tilt = 10 ** (0.2 / 20 * (FREQUENCY - 7.9e9) / 1.3e9)
    transfer = product(FREQUENCY, FIRST, SECOND) * tilt
    first, second, misfit = fit.ladder_fit(FREQUENCY, transfer)
    fitted = abs(product([7.9e9], first, second)[0])
    assert fitted == pytest.approx(abs(fit.sample_at(FREQUENCY, transfer, 7.9e9)), rel=1e-9)
    assert misfit < fit.LADDER_MISFIT_DB


def test_ladder_with_an_unstable_pole_fails():
    unstable = dict(SECOND, d1=-0.47)
    with pytest.raises(fit.FitError):
        fit.ladder_fit(FREQUENCY, product(FREQUENCY, FIRST, unstable))


def test_ladder_with_a_notch_in_the_band_misses_its_bound():
    notch = {"n0": 1.0, "n1": 0.02, "n2": 0.975, "d1": 0.3, "d2": 0.975}
    transfer = product(FREQUENCY, FIRST, SECOND) * fit.biquad_response(FREQUENCY, notch)
    with pytest.raises(fit.FitError):
        fit.ladder_fit(FREQUENCY, transfer)


@pytest.mark.parametrize("frequency, transfer", [
    (FREQUENCY[:8], product(FREQUENCY[:8], FIRST, SECOND)),               # too few
    (FREQUENCY, np.where(FREQUENCY > 9e9, np.inf, 1.0 + 0j)),             # not finite
    (FREQUENCY[::-1], product(FREQUENCY, FIRST, SECOND)),                 # falling frequency
    (np.linspace(6e9, 7.5e9, 50), product(np.linspace(6e9, 7.5e9, 50), FIRST, SECOND)),  # short of 7.9 GHz
])
def test_ladder_refuses_bad_input(frequency, transfer):
    with pytest.raises(ValueError):
        fit.ladder_fit(frequency, transfer)


# ----------------------------------------------------------------------------
# Turn-on
# ----------------------------------------------------------------------------

TIME = np.arange(0, 31e-9, 10e-12)


def lag(time, start, tau):
    return np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


def two_lags(time, start, tau):
    elapsed = np.clip(time - start, 0, None)
    return 1 - (1 + elapsed / tau) * np.exp(-elapsed / tau)


def test_rise_of_one_lag():
    low, high = fit.rise_time(TIME, lag(TIME, 1.1e-9, 40e-12), 0.0, 1.0)
    assert (high - low) / fit.ONE_LAG_RISE == pytest.approx(40e-12, rel=0.01)


def test_rise_of_two_lags():
    low, high = fit.rise_time(TIME, 1.2 * two_lags(TIME, 1.1e-9, 20e-12), 0.0, 1.2)
    assert (high - low) / fit.TWO_LAG_RISE == pytest.approx(20e-12, rel=0.01)


def test_rise_from_an_offset():
    values = 1e-9 + 1.23e-3 * lag(TIME, 1.1e-9, 50e-12)
    low, high = fit.rise_time(TIME, values, 1e-9, 1.23e-3 + 1e-9)
    assert low == pytest.approx(1.1e-9 + 50e-12 * math.log(1 / 0.9), abs=1e-12)
    assert high == pytest.approx(1.1e-9 + 50e-12 * math.log(10), abs=1e-12)


def test_falling_edge_is_no_rise():
    with pytest.raises(fit.FitError):
        fit.rise_time(TIME, 1 - lag(TIME, 1.1e-9, 40e-12), 1.0, 0.0)


def test_rise_that_falls_back_fails():
    values = lag(TIME, 1.1e-9, 40e-12)
    values[(TIME > 1.15e-9) & (TIME < 1.25e-9)] = 0.05
    values[TIME >= 1.25e-9] = 1.0
    values[(TIME > 1.12e-9) & (TIME <= 1.15e-9)] = 0.5
    with pytest.raises(fit.FitError):
        fit.rise_time(TIME, values, 0.0, 1.0)


def test_rise_that_never_arrives_fails():
    with pytest.raises(fit.FitError):
        fit.rise_time(TIME, 0.5 * lag(TIME, 1.1e-9, 40e-12), 0.0, 1.0)


@pytest.mark.parametrize("time, values", [
    (TIME[:3], TIME[:3]),                                       # too few
    (TIME[::-1], lag(TIME, 1.1e-9, 40e-12)),                    # time runs back
    (TIME, np.where(TIME > 2e-9, np.nan, lag(TIME, 1.1e-9, 40e-12))),  # not a number
])
def test_rise_refuses_bad_input(time, values):
    with pytest.raises(ValueError):
        fit.rise_time(time, values, 0.0, 1.0)


def test_smoothing_removes_the_tone_and_keeps_the_level():
    step = 10e-12
    values = 1.0 + 0.5 * np.sin(2 * np.pi * 7.9e9 * TIME)
    smoothed = fit.smooth(values, 1 / (7.9e9 * step))
    assert np.max(np.abs(smoothed[200:-200] - 1.0)) < 2e-3


def test_smoothing_refuses_a_short_waveform():
    with pytest.raises(fit.FitError):
        fit.smooth(np.ones(20), 12.7)


@pytest.mark.parametrize("amplitude", [0.55, -0.3])
def test_decay_of_a_known_kick(amplitude):
    window = TIME[(TIME >= 1.3e-9) & (TIME <= 15e-9)]
    values = amplitude * np.exp(-(window - 1.16e-9) / 1.1e-9)
    fitted, tau, misfit = fit.exponential_decay(window, values, 1.16e-9)
    assert fitted == pytest.approx(amplitude, rel=1e-6)
    assert tau == pytest.approx(1.1e-9, rel=1e-6)
    assert misfit < 1e-9
    assert fit.decay_resolved(window, 1.16e-9, fitted, tau, misfit)


def test_decay_without_decay_fails():
    window = TIME[(TIME >= 1.3e-9) & (TIME <= 15e-9)]
    with pytest.raises(fit.FitError):
        fit.exponential_decay(window, 0.01 * (window - 1e-9) / 1e-9, 1.16e-9)


def test_decay_missing_its_bound_fails():
    window = TIME[(TIME >= 1.3e-9) & (TIME <= 15e-9)]
    values = 0.5 * np.exp(-(window - 1.16e-9) / 1e-9) + 0.2 * np.sin(2 * np.pi * window / 2e-9)
    with pytest.raises(fit.FitError):
        fit.exponential_decay(window, values, 1.16e-9)


def test_offset_is_not_a_resolved_kick():
    # a small level that does not decay in the window, as a supply ring leaves
    window = TIME[(TIME >= 1.4e-9) & (TIME <= 15e-9)]
    values = 0.006 + 0.012 * np.sin(2 * np.pi * window / 7.5e-9)
    amplitude, tau, misfit = fit.exponential_decay(window, values, 1.16e-9)
    assert not fit.decay_resolved(window, 1.16e-9, amplitude, tau, misfit)


def test_decay_over_before_the_samples_is_not_resolved():
    window = TIME[(TIME >= 1.5e-9) & (TIME <= 15e-9)]
    values = -0.1 * np.exp(-(window - 1.16e-9) / 30e-12)
    amplitude, tau, misfit = fit.exponential_decay(window, values, 1.16e-9)
    assert tau == pytest.approx(30e-12, rel=1e-3)
    assert not fit.decay_resolved(window, 1.16e-9, amplitude, tau, misfit)


@pytest.mark.parametrize("time, values, origin", [
    (TIME[200:203], np.ones(3), 1e-9),                          # too few
    (TIME[200:400], np.zeros(200), 1e-9),                       # nothing to fit
    (TIME[200:400], np.ones(200), 3e-9),                        # starts before origin
    (TIME[200:400], np.full(200, np.nan), 1e-9),                # not a number
])
def test_decay_refuses_bad_input(time, values, origin):
    with pytest.raises(ValueError):
        fit.exponential_decay(time, values, origin)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def fundamental_by_fft(x):
    phase = 2 * np.pi * np.arange(1024) / 1024
    spectrum = np.fft.rfft(np.tanh(x * np.sin(phase)))
    return 2 * abs(spectrum[1]) / 1024 / x


def test_describing_point_of_tanh():
    x = fit.describing_point(1.0)
    assert fundamental_by_fft(x) == pytest.approx(10 ** (-1 / 20), rel=1e-4)
    assert fit.describing_point(3.0) > x


def stepped_wave(gain_factor, largest=1.6, steps=15, step=1e-9):
    time = np.arange(0, steps * step + 1e-12, 2.5e-12)
    index = np.minimum(np.floor(time / step), steps - 1)
    level = largest * 10 ** (-2 * (1 - index / (steps - 1)))
    drive = level * np.sin(2 * np.pi * 7.9e9 * time)
    return time, drive, 5.0 * np.tanh(gain_factor * drive)


@pytest.mark.parametrize("gain_factor", [2.0, 4.0])
def test_stepped_compression_of_a_tanh(gain_factor):
    time, drive, output = stepped_wave(gain_factor)
    point, small = fit.stepped_compression(time, drive, output, 7.9e9, 1e-9, 15)
    assert point == pytest.approx(fit.describing_point(1.0) / gain_factor, rel=0.02)
    assert small == pytest.approx(5.0 * gain_factor, rel=0.003)
    assert fit.rf_saturation_current(0.01, point) == pytest.approx(0.01 / gain_factor, rel=0.02)


def test_stepped_compression_refuses():
    time, drive, output = stepped_wave(0.2)
    with pytest.raises(fit.FitError):
        fit.stepped_compression(time, drive, output, 7.9e9, 1e-9, 15)
    time, drive, output = stepped_wave(2.0)
    with pytest.raises(fit.FitError):
        fit.stepped_compression(time, drive[::-1].copy(), output, 7.9e9, 1e-9, 15)
    output[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.stepped_compression(time, drive, output, 7.9e9, 1e-9, 15)
    with pytest.raises(fit.FitError):
        fit.stepped_compression(time, drive, output, 7.9e9, 1e-9, 16)
    with pytest.raises(fit.FitError):
        fit.rf_saturation_current(0.01, -0.1)


