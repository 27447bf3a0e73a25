# ----------------------------------------------------------------------------
# tone.py    Tone amplitude and envelope settling from waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np


class WaveformError(ValueError):
    """A waveform that cannot be measured."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names, width, least_rows):
    """Blocks written by ngspice's wrdata: the scale, then width - 1 values, for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if data.shape[0] < least_rows or data.shape[1] != width * len(names):
        raise WaveformError(f"{path}: expected {width * len(names)} columns and "
                            f"{least_rows} or more rows, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(scale, data[:, width * index]):
            raise WaveformError(f"{path}: vectors on different scale points")
    return scale, {name: data[:, width * index + 1:width * (index + 1)]
                   for index, name in enumerate(names)}


def read_columns(path, names):
    """Real vectors from wrdata, on their shared time points."""
    time, blocks = read_wrdata(path, names, 2, 4)
    return time, {name: block[:, 0] for name, block in blocks.items()}


def check_uniform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise WaveformError("time and values must be equal 1-D arrays of 4 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("waveform holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise WaveformError("time does not increase")
    if np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
        raise WaveformError("time steps are not uniform (linearize first)")
    return time, values, steps[0]


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def tone_amplitude(time, values, frequency, start, periods):
    """Peak amplitude at one frequency over a whole number of periods from start."""
    time, values, step = check_uniform(time, values)
    if frequency <= 0 or periods < 1:
        raise WaveformError("frequency and periods must be positive")
    stop = start + periods / frequency
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if 1 / frequency < 8 * step:
        raise WaveformError("fewer than 8 points a period")
    inside = (time >= start - step / 2) & (time < stop - step / 2)
    phase = 2 * math.pi * frequency * time[inside]
    # The window is a whole number of periods but not of samples, so the
    # offset is removed first to keep it from leaking into the tone.
    window = values[inside] - np.mean(values[inside])
    in_phase = np.mean(window * np.cos(phase))
    quadrature = np.mean(window * np.sin(phase))
    return 2 * math.hypot(in_phase, quadrature)


# ----------------------------------------------------------------------------
# Envelope and settling
# ----------------------------------------------------------------------------

def period_kernel(width):
    """Boxcar of exactly width samples: whole samples inside, a fraction at each end."""
    whole = int(math.floor(width))
    if whole % 2 == 0:
        whole -= 1
    end = (width - whole) / 2
    return np.concatenate(([end], np.ones(whole), [end])) / width


def envelope(time, values, frequency):
    """Peak envelope, demodulated over a sliding window of two periods (triangular)."""
    time, values, step = check_uniform(time, values)
    width = 1 / (frequency * step)
    if width < 8:
        raise WaveformError("fewer than 8 points a period")
    kernel = np.convolve(period_kernel(width), period_kernel(width))
    phase = 2 * math.pi * frequency * time
    in_phase = np.convolve(values * np.cos(phase), kernel, mode="same")
    quadrature = np.convolve(values * np.sin(phase), kernel, mode="same")
    result = 2 * np.hypot(in_phase, quadrature)
    half = kernel.size // 2 + 1
    result[:half] = np.nan
    result[-half:] = np.nan
    return result


def rising_edge(time, control, level):
    """Time of the first rising crossing of level; a control that falls first is refused."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    above = control > level
    if above[0]:
        raise WaveformError("control starts above its 50% level (no rising edge)")
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size == 0:
        raise WaveformError("control never rises through its 50% level")
    index = crossings[0]
    fraction = (level - control[index]) / (control[index + 1] - control[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, control, output, frequency, high, final_window, tolerance=0.1):
    """Time from the control's 50% rise to the last envelope point outside the band.

    The band is ±tolerance around the envelope's mean over final_window.
    """
    time, output, _ = check_uniform(time, output)
    control = np.asarray(control, dtype=float)
    if control.shape != time.shape or not np.all(np.isfinite(control)):
        raise WaveformError("control waveform does not match the output")
    if high <= 0:
        raise WaveformError("control high level must be positive")
    edge = rising_edge(time, control, high / 2)
    begin, end = final_window
    if not (edge < begin < end <= time[-1]):
        raise WaveformError("final window must follow the edge and lie within the waveform")
    shape = envelope(time, output, frequency)
    final_points = (time >= begin) & (time <= end) & np.isfinite(shape)
    if not np.any(final_points):
        raise WaveformError("no envelope points in the final window")
    final = float(np.mean(shape[final_points]))
    if final <= 0:
        raise WaveformError("output has no tone after the edge")
    after = (time >= edge) & (time <= end) & np.isfinite(shape)
    outside = after & (np.abs(shape - final) > tolerance * final)
    if not np.any(outside):
        return 0.0, final
    return float(time[np.flatnonzero(outside)[-1]] - edge), final
