# ----------------------------------------------------------------------------
# fit.py    Fits that set the behavioural model's parameters
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import tone

FREQUENCY = 7.9e9
BAND = (7.2e9, 8.5e9)

# Largest misfits accepted, in dB of magnitude over the band
TANK_MISFIT_DB = 1.0
LADDER_MISFIT_DB = 0.5
POWER_LAW_MISFIT_DB = 0.5

# Largest misfit of a DAC fit, relative to the largest current
DAC_MISFIT = 0.02

# Largest RMS misfit of a decay fit, in the units of the deviation (the
# relative deviation of a stage current)
DECAY_MISFIT = 0.05

# 10 to 90% rise of two equal first-order lags, and of one, in time constants
TWO_LAG_RISE = 3.357
ONE_LAG_RISE = math.log(9)


class FitError(ValueError):
    """Data that a fit cannot use, or a fit that misses its bound."""


def finite_array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise FitError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def paired(first, second, names, least, dtype=(float, float)):
    first = finite_array(first, names[0], dtype[0])
    second = finite_array(second, names[1], dtype[1])
    if first.shape != second.shape:
        raise FitError(f"{names[0]} and {names[1]} differ in length")
    if first.size < least:
        raise FitError(f"need {least} or more points, got {first.size}")
    return first, second


def rising(values, name):
    if np.any(np.diff(values) <= 0):
        raise FitError(f"{name} does not rise strictly")


# ----------------------------------------------------------------------------
# Linear fits
# ----------------------------------------------------------------------------

def bit_weights(codes, currents, bits=4):
    """Offset and bit weights of a binary DAC, by least squares over its codes.

    Returns (offset, weights from the LSB up, largest misfit relative to the
    largest current).
    """
    codes, currents = paired(codes, currents, ("codes", "currents"), bits + 1)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= 2 ** bits):
        raise FitError(f"codes must be whole numbers from 0 to {2 ** bits - 1}")
    codes = codes.astype(int)
    if len(set(codes)) != codes.size:
        raise FitError("a code is given twice")
    design = np.column_stack([np.ones(codes.size)] +
                             [(codes >> bit) & 1 for bit in range(bits)]).astype(float)
    if np.linalg.matrix_rank(design) < bits + 1:
        raise FitError("the codes do not set every bit both ways")
    solution, *_ = np.linalg.lstsq(design, currents, rcond=None)
    scale = np.max(np.abs(currents))
    if scale == 0:
        raise FitError("every current is zero")
    misfit = float(np.max(np.abs(design @ solution - currents)) / scale)
    if misfit > DAC_MISFIT:
        raise FitError(f"DAC fit misses by {100 * misfit:.2f}% of full scale")
    return float(solution[0]), [float(weight) for weight in solution[1:]], misfit


def power_exponent(currents, values):
    """Exponent p of values ∝ currents^p, by least squares in log-log.

    Returns (p, largest misfit in dB of the values).
    """
    currents, values = paired(currents, values, ("currents", "values"), 3)
    if np.any(currents <= 0) or np.any(values <= 0):
        raise FitError("currents and values must be positive")
    if np.ptp(np.log(currents)) < 1e-3:
        raise FitError("currents span no range")
    slope, intercept = np.polyfit(np.log(currents), np.log(values), 1)
    residual = np.log(values) - (intercept + slope * np.log(currents))
    misfit = float(20 / math.log(10) * np.max(np.abs(residual)))
    if misfit > POWER_LAW_MISFIT_DB:
        raise FitError(f"power law misses by {misfit:.2f} dB")
    return float(slope), misfit


# ----------------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------------

def sample_at(frequency, response, at):
    """Complex response at one frequency, linear between the samples."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at / 1e9:.3g} GHz lies outside the samples")
    return complex(np.interp(at, frequency, response.real) +
                   1j * np.interp(at, frequency, response.imag))


def band_samples(frequency, response, band, least):
    frequency, response = paired(frequency, response, ("frequency", "response"), least,
                                 (float, complex))
    rising(frequency, "frequency")
    if np.any(response == 0):
        raise FitError("response is zero at a frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < least:
        raise FitError(f"need {least} or more samples in the band")
    return frequency, response, inside


def tank_response(frequency, r, f0, q):
    """Parallel RLC: r·(s/(q·w0)) / (1 + s/(q·w0) + s²/w0²)."""
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return r * (s / q) / (1 + s / q + s ** 2)


def tank_fit(frequency, impedance, at=FREQUENCY, band=BAND):
    """f0 and Q of a parallel RLC from complex transimpedance samples.

    The magnitude is fitted over the band, where 1/|Z|² of the tank is
    linear in 1, ω² and 1/ω². R is then set so that |Z(at)| is exact.
    Returns a dict of r, f0, q and the largest misfit in dB over the band.
    """
    frequency, impedance, inside = band_samples(frequency, impedance, band, 5)
    reference = sample_at(frequency, impedance, at)
    x = frequency[inside] / at
    target = np.abs(reference) ** 2 / np.abs(impedance[inside]) ** 2
    # relative weighting: every row is divided by its own target
    design = np.column_stack([np.ones_like(x), x ** 2, x ** -2]) / target[:, None]
    constant, capacitive, inductive = np.linalg.lstsq(design, np.ones_like(x), rcond=None)[0]
    if capacitive <= 0 or inductive <= 0:
        raise FitError("transimpedance has no resonance of a parallel RLC")
    conductance = constant + 2 * math.sqrt(capacitive * inductive)
    if conductance <= 0:
        raise FitError("transimpedance is not a damped parallel RLC")
    f0 = at * (inductive / capacitive) ** 0.25
    q = math.sqrt(capacitive) * (f0 / at) / math.sqrt(conductance)
    shape = complex(tank_response([at], 1.0, f0, q)[0])
    r = abs(reference) / abs(shape)
    if (reference * np.conj(shape)).real <= 0:
        raise FitError("transimpedance has the sign opposite to the tank's")
    fitted = tank_response(frequency[inside], r, f0, q)
    misfit = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(impedance[inside])))))
    if misfit > TANK_MISFIT_DB:
        raise FitError(f"tank fit misses by {misfit:.2f} dB in the band")
    return {"r": float(r), "f0": float(f0), "q": float(q), "misfit_db": misfit}


def biquad_response(frequency, coefficients, at=FREQUENCY):
    """(n0 + n1·S + n2·S²) / (1 + d1·S + d2·S²), S = s/(2π·at)."""
    s = 1j * np.asarray(frequency, dtype=float) / at
    c = coefficients
    return (c["n0"] + c["n1"] * s + c["n2"] * s ** 2) / (1 + c["d1"] * s + c["d2"] * s ** 2)


def rational_fit(s, response, order, iterations, tolerance=1e-12):
    """Sanathanan-Koerner fit of N(s)/D(s), both of the given order, D(0) = 1.

    Returns the coefficients of N and D from the constant term up.
    """
    weight = np.ones(s.size)
    previous = None
    for _ in range(iterations):
        columns = [s ** k for k in range(order + 1)] + [-response * s ** k for k in range(1, order + 1)]
        design = np.column_stack(columns) / weight[:, None]
        target = response / weight
        stacked = np.vstack([design.real, design.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                   rcond=None)[0]
        numerator = solution[:order + 1]
        denominator = np.concatenate([[1.0], solution[order + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
        if np.any(weight == 0):
            raise FitError("rational fit put a pole on a sample")
        if previous is not None and np.max(np.abs(solution - previous)) <= \
                tolerance * np.max(np.abs(solution)):
            break
        previous = solution
    return numerator, denominator


def real_pairs(roots):
    """Roots grouped into conjugate or real pairs, lowest magnitude first."""
    roots = list(roots)
    complex_roots = sorted((root for root in roots if root.imag > 1e-9 * max(abs(root), 1)),
                           key=abs)
    real_roots = sorted((root.real for root in roots if abs(root.imag) <= 1e-9 * max(abs(root), 1)),
                        key=abs)
    pairs = [(root, root.conjugate()) for root in complex_roots]
    pairs += [(complex(real_roots[k]), complex(real_roots[k + 1]))
              for k in range(0, len(real_roots) - 1, 2)]
    if len(real_roots) % 2:
        pairs.append((complex(real_roots[-1]),))
    return sorted(pairs, key=lambda pair: abs(pair[0]))


def monic(pair):
    """Real coefficients, constant first, of the product of (S - root)."""
    coefficients = np.real(np.poly(pair))[::-1]
    return list(np.concatenate([coefficients, np.zeros(3 - coefficients.size)]))


def ladder_fit(frequency, transfer, at=FREQUENCY, band=BAND, iterations=40):
    """Two real biquads whose product fits the ladder's complex transfer.

    The fit runs on every sample, in S = s/(2π·at), and the product is then
    scaled so that |H(at)| is exact. Returns (first, second, misfit), each
    biquad a dict of n0, n1, n2, d1 and d2, and the misfit the largest
    magnitude error in dB over the band.
    """
    order = 4
    frequency, transfer, inside = band_samples(frequency, transfer, band, 2 * order + 1)
    reference = sample_at(frequency, transfer, at)
    s = 1j * frequency / at
    numerator, denominator = rational_fit(s, transfer, order, iterations)

    poles = np.roots(denominator[::-1])
    if poles.size != order or np.any(poles.real >= 0):
        raise FitError("ladder fit has a pole that is not stable")
    pole_pairs = real_pairs(poles)
    if len(pole_pairs) != 2 or any(len(pair) != 2 for pair in pole_pairs):
        raise FitError("ladder poles do not form two real pairs")

    leading = np.max(np.abs(numerator))
    trimmed = numerator.copy()
    while trimmed.size > 1 and abs(trimmed[-1]) <= 1e-9 * leading:
        trimmed = trimmed[:-1]
    zeros = np.roots(trimmed[::-1]) if trimmed.size > 1 else np.array([])
    zero_pairs = real_pairs(zeros)
    while len(zero_pairs) < 2:
        zero_pairs.append(())
    if len(zero_pairs) > 2:
        raise FitError("ladder zeros do not form two real pairs")

    biquads = []
    for poles_pair, zeros_pair in zip(pole_pairs, zero_pairs):
        denominator_pair = np.array(monic(poles_pair))
        denominator_pair /= denominator_pair[0]
        numerator_pair = np.array(monic(zeros_pair)) if zeros_pair else np.array([1.0, 0, 0])
        biquads.append({"n0": numerator_pair[0], "n1": numerator_pair[1], "n2": numerator_pair[2],
                        "d1": denominator_pair[1], "d2": denominator_pair[2]})

    # gains set for the exact magnitude at the reference, shared equally
    # so that neither biquad's internal states run far from the other's
    for biquad in biquads:
        value = abs(complex(biquad_response([at], biquad, at)[0]))
        for key in ("n0", "n1", "n2"):
            biquad[key] /= value
    rational = np.polyval(numerator[::-1], 1j) / np.polyval(denominator[::-1], 1j)
    product = complex(biquad_response([at], biquads[0], at)[0] *
                      biquad_response([at], biquads[1], at)[0])
    sign = 1.0 if (rational * np.conj(product)).real >= 0 else -1.0
    gain = math.sqrt(abs(reference))
    for biquad, factor in zip(biquads, (sign * gain, gain)):
        for key in ("n0", "n1", "n2"):
            biquad[key] = float(biquad[key] * factor)
        biquad["d1"] = float(biquad["d1"])
        biquad["d2"] = float(biquad["d2"])

    fitted = biquad_response(frequency, biquads[0], at) * biquad_response(frequency, biquads[1], at)
    error = fitted[inside] / transfer[inside]
    misfit = float(np.max(np.abs(20 * np.log10(np.abs(error)))))
    if misfit > LADDER_MISFIT_DB:
        raise FitError(f"ladder fit misses by {misfit:.2f} dB in the band")
    if np.any(np.real(error) <= 0):
        raise FitError("ladder fit turns the sign of the transfer in the band")
    return biquads[0], biquads[1], misfit


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

def describing_point(compression_db):
    """x at which the fundamental of tanh(x·sin) over x has fallen by compression_db."""
    ratio = 10 ** (-compression_db / 20)
    phase = (np.arange(4096) + 0.5) * math.pi / 4096

    def fundamental(x):
        return 2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)) / x

    low, high = 1e-6, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        if fundamental(middle) > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def stepped_compression(time, drive, output, frequency, step, steps, compression_db=1.0):
    """Drive amplitude at which a tone's gain has fallen by compression_db.

    The drive is a tone whose amplitude steps up every step seconds, steps
    times, from small signal. Each step is read over its last four periods,
    after the output has settled, and the first gives the small-signal gain.
    The point is interpolated in the square of the amplitude, in which a
    weak compression is linear. Returns (amplitude at the compression point,
    small-signal gain).
    """
    if steps < 3 or not step >= 6 / frequency:
        raise FitError("need three or more steps, each six periods long or more")
    amplitudes, gains = [], []
    for index in range(steps):
        start = (index + 1) * step - 4 / frequency
        try:
            level = tone.tone_amplitude(time, drive, frequency, start, 4)
            response = tone.tone_amplitude(time, output, frequency, start, 4)
        except tone.WaveformError as error:
            raise FitError(f"step {index}: {error}") from error
        if not level > 0:
            raise FitError(f"step {index} has no drive")
        amplitudes.append(level)
        gains.append(response / level)
    amplitudes, gains = np.array(amplitudes), np.array(gains)
    if np.any(np.diff(amplitudes) <= 0):
        raise FitError("drive amplitude does not rise from step to step")
    small = float(gains[0])
    if small <= 0:
        raise FitError("no output at small drive")
    level = small * 10 ** (-compression_db / 20)
    below = np.flatnonzero(gains < level)
    if below.size == 0:
        raise FitError(f"no {compression_db:g} dB compression up to a drive of {amplitudes[-1]:.3g}")
    index = below[0]
    fraction = (gains[index - 1] - level) / (gains[index - 1] - gains[index])
    squares = amplitudes[index - 1:index + 1] ** 2
    return float(np.sqrt(squares[0] + fraction * (squares[1] - squares[0]))), small


def rf_saturation_current(transconductance, point, compression_db=1.0):
    """isat of i = isat·tanh(gm·v/isat) whose fundamental compresses by compression_db at amplitude point."""
    if not (math.isfinite(transconductance) and math.isfinite(point)):
        raise FitError("transconductance and compression point must be finite")
    if transconductance <= 0 or point <= 0:
        raise FitError("transconductance and compression point must be positive")
    return transconductance * point / describing_point(compression_db)


# ----------------------------------------------------------------------------
# Turn-on waveforms
# ----------------------------------------------------------------------------

def crossing(time, values, level, after):
    """First upward crossing of level at or after the index after."""
    above = values >= level
    candidates = np.flatnonzero(~above[after:-1] & above[after + 1:])
    if candidates.size == 0:
        return None
    index = after + candidates[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return index, float(time[index] + fraction * (time[index + 1] - time[index]))


def rise_time(time, values, initial, final, low=0.1, high=0.9):
    """Times of the first low and high crossings of a rise from initial to final.

    The rise must not fall back below its low level before it reaches the
    high one. Returns (t_low, t_high).
    """
    time, values = paired(time, values, ("time", "values"), 4)
    rising(time, "time")
    if not (math.isfinite(initial) and math.isfinite(final)) or final <= initial:
        raise FitError("waveform does not rise")
    low_level = initial + low * (final - initial)
    high_level = initial + high * (final - initial)
    first = crossing(time, values, low_level, 0)
    if first is None:
        raise FitError("waveform never crosses its low level")
    second = crossing(time, values, high_level, first[0])
    if second is None:
        raise FitError("waveform never crosses its high level")
    between = values[first[0] + 1:second[0] + 1]
    if np.any(between < low_level):
        raise FitError("rise is not monotonic: it falls back below its low level")
    return first[1], second[1]


def smooth(values, width):
    """Triangular moving average over 2·width samples (two boxcars of width)."""
    values = finite_array(values, "values")
    if width < 1 or values.size < 4 * width:
        raise FitError("smoothing width does not suit the waveform")
    box = tone.period_kernel(width)
    kernel = np.convolve(box, box)
    half = kernel.size // 2
    padded = np.concatenate([np.full(half, values[0]), values, np.full(half, values[-1])])
    return np.convolve(padded, kernel, mode="valid")


def exponential_decay(time, values, origin, steps=241):
    """A and tau of values ≈ A·exp(-(t - origin)/tau), by least squares.

    tau is searched on a logarithmic grid from a hundredth of the shortest
    sample time after origin to ten times the longest, and refined by a
    golden-section search. A tau at either end of that range has not been
    found. Returns (A, tau, RMS misfit).
    """
    time, values = paired(time, values, ("time", "values"), 5)
    rising(time, "time")
    elapsed = time - origin
    if elapsed[0] < 0:
        raise FitError("samples start before the origin")
    shortest = max(elapsed[0], (time[-1] - time[0]) / time.size)
    if np.max(np.abs(values)) == 0:
        raise FitError("no deviation to fit")

    def residual(tau):
        shape = np.exp(-elapsed / tau)
        amplitude = float(shape @ values / (shape @ shape))
        return float(np.sqrt(np.mean((values - amplitude * shape) ** 2))), amplitude

    grid = np.geomspace(shortest / 100, 10 * elapsed[-1], steps)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, steps - 1):
        raise FitError("deviation has no decay within the window")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if residual(math.exp(first))[0] < residual(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    misfit, amplitude = residual(tau)
    if misfit > DECAY_MISFIT:
        raise FitError(f"decay fit misses by {misfit:.3g} RMS")
    return amplitude, tau, misfit


def decay_resolved(time, origin, amplitude, tau, misfit):
    """Whether a fitted decay stands out of what it leaves unexplained.

    It must fall within the samples (tau no longer than their span), its
    RMS over them must be at least twice the RMS misfit, and tau must be no
    shorter than the gap from origin to the first sample, because the
    amplitude is extrapolated back over that gap.
    """
    time = finite_array(time, "time")
    if time.size < 2 or not (math.isfinite(tau) and tau > 0 and math.isfinite(misfit)):
        raise FitError("decay fit is not usable")
    fitted = amplitude * np.exp(-(time - origin) / tau)
    return bool(time[0] - origin <= tau <= time[-1] - time[0] and
                math.sqrt(float(np.mean(fitted ** 2))) >= 2 * misfit)
