# ----------------------------------------------------------------------------
# records.py    Long records on the behavioural model
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np

from . import agreement, decks, spice, tone, trim, vamodel

REFERENCE_OHM = 100.0
SECOND_TONE = 7.95e9

# compression sweep, available power of the tone
COMPRESSION_DBM = [-50.0 + 2.0 * step for step in range(21)]
COMPRESSION_STOP = 3.5e-9
COMPRESSION_START = 2.0e-9

# two tones 50 MHz apart: every product lies on the 50 MHz grid, so a
# window of 20 ns holds a whole number of periods of each
TWO_TONE_DBM = (-45.0, -40.0)
TWO_TONE_START = 3.0e-9
TWO_TONE_WINDOW = 20e-9

# OOK train, benches/model_ook.sp
OOK_SYMBOLS = 16
OOK_EMF = trim.TONE_EMF
SPECTRUM_SMOOTHING = 50e6


class RecordError(ValueError):
    """A record that cannot be measured."""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def emf_amplitude(dbm):
    """Differential EMF peak of a tone of this available power from 100 ohm."""
    return math.sqrt(8 * REFERENCE_OHM * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    if not amplitude > 0:
        raise RecordError("amplitude must be positive")
    return 10 * math.log10(amplitude ** 2 / (8 * REFERENCE_OHM) / 1e-3)


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power where the gain falls drop_db below its value at the lowest input."""
    power = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if power.ndim != 1 or power.shape != gain.shape or power.size < 3:
        raise RecordError("need three or more input powers with a gain each")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))):
        raise RecordError("a power or gain is not finite")
    if np.any(np.diff(power) <= 0):
        raise RecordError("input powers must rise")
    level = gain[0] - drop_db
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise RecordError(f"gain never falls {drop_db} dB up to {power[-1]:.1f} dBm")
    index = below[0]
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))


def intercept_dbm(input_dbm, fundamental, product):
    """Input third-order intercept from one two-tone level (output amplitudes, volts)."""
    if not (fundamental > 0 and product > 0):
        raise RecordError("tone and product amplitudes must be positive")
    if product >= fundamental:
        raise RecordError("third-order product above the tone: not a small-signal level")
    return float(input_dbm + 10 * math.log10(fundamental / product))


def two_tone_levels(time, values, low, high, start, window):
    """Amplitudes of the tones and of their lower and upper third-order products."""
    spacing = high - low
    if spacing <= 0:
        raise RecordError("the second tone must lie above the first")
    frequencies = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    levels = {}
    for name, frequency in frequencies.items():
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6:
            raise RecordError(f"window holds {periods:.4f} periods of {frequency:.4g} Hz")
        levels[name] = tone.tone_amplitude(time, values, frequency, start, round(periods))
    return levels


def tone_and_product(levels):
    """Mean of the two tones, and the larger of the two products (the worse intercept)."""
    return (levels["low"] + levels["high"]) / 2, max(levels["im3_low"], levels["im3_high"])


def smoothed_spectrum(time, values, smoothing):
    """Power spectrum (dB, arbitrary reference) with a Hann window, averaged over smoothing Hz."""
    time, values, step = tone.check_uniform(time, values)
    window = np.hanning(values.size)
    spectrum = np.abs(np.fft.rfft((values - np.mean(values)) * window)) ** 2
    frequency = np.fft.rfftfreq(values.size, step)
    bins = max(1, int(round(smoothing / (frequency[1] - frequency[0]))))
    kernel = np.ones(bins) / bins
    power = np.convolve(spectrum, kernel, mode="same")
    if not np.any(power > 0):
        raise RecordError("the output holds no signal")
    return frequency, 10 * np.log10(np.maximum(power, 1e-300) / np.max(power))


def band_at(frequency, power_db, drop_db=10.0):
    """Peak frequency and the width of the contiguous band around it within drop_db."""
    frequency = np.asarray(frequency, dtype=float)
    power_db = np.asarray(power_db, dtype=float)
    if frequency.shape != power_db.shape or frequency.size < 3:
        raise RecordError("spectrum and frequencies differ in size")
    peak = int(np.argmax(power_db))
    inside = power_db >= power_db[peak] - drop_db
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < frequency.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == frequency.size - 1:
        raise RecordError("band reaches the end of the spectrum")
    return float(frequency[peak]), float(frequency[high] - frequency[low])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tone_run(corner, code, amplitude, stop, second=0.0, top=spice.TOP_CELL, osdi=(), stem="tone"):
    params = {"vs": amplitude, "vs2": second, "ftone": trim.FREQUENCY,
              "ftone2": SECOND_TONE, "tstop": stop}
    decks.deck_figures(corner, "model_tone", code, [], params, stem=stem, top=top, osdi=osdi,
                       writes=["tone_wave.txt"])
    return tone.read_columns(corner.folder / "tone_wave.txt", ["vout"])


def tone_gain(corner, code, dbm, top=spice.TOP_CELL, osdi=(), stem="tone"):
    amplitude = emf_amplitude(dbm)
    time, wave = tone_run(corner, code, amplitude, COMPRESSION_STOP, top=top, osdi=osdi, stem=stem)
    output = tone.tone_amplitude(time, wave["vout"], trim.FREQUENCY, COMPRESSION_START, 8)
    return 20 * math.log10(output / (amplitude / 2))


def compression(corner, code, top, osdi):
    gains = [tone_gain(corner, code, dbm, top, osdi, "model_tone") for dbm in COMPRESSION_DBM]
    with open(corner.folder / "compression.txt", "w") as table:
        table.write("# input_dbm gain_db (model)\n")
        for dbm, gain in zip(COMPRESSION_DBM, gains):
            table.write(f"{dbm:.2f} {gain:.4f}\n")
    return compression_point(COMPRESSION_DBM, gains), gains[0]


def intercept(corner, code, top, osdi):
    figures = {}
    for dbm in TWO_TONE_DBM:
        amplitude = emf_amplitude(dbm)
        time, wave = tone_run(corner, code, amplitude, TWO_TONE_START + TWO_TONE_WINDOW,
                              amplitude, top, osdi, "model_two_tone")
        levels = two_tone_levels(time, wave["vout"], trim.FREQUENCY, SECOND_TONE,
                                 TWO_TONE_START, TWO_TONE_WINDOW)
        fundamental, product = tone_and_product(levels)
        figures[f"iip3_at_{-dbm:.0f}_dbm"] = intercept_dbm(dbm, fundamental, product)
    return figures


def ook(corner, code, top, osdi):
    decks.deck_figures(corner, "model_ook", code, [], {"vs": OOK_EMF, "ftone": trim.FREQUENCY},
                       stem="model_ook", top=top, osdi=osdi, writes=["ook_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "ook_wave.txt", ["vout"])
    if time[-1] < OOK_SYMBOLS * 1e-6 * 0.999:
        raise RecordError("OOK run ended early")
    frequency, power = smoothed_spectrum(time, wave["vout"], SPECTRUM_SMOOTHING)
    keep = (frequency >= 4e9) & (frequency <= 12e9)
    np.savetxt(corner.folder / "ook_spectrum.txt", np.column_stack((frequency[keep], power[keep])),
               fmt="%.6g", header="frequency_hz power_db (model, relative to the peak)")
    peak, width = band_at(frequency, power)
    return {"ook_peak_ghz": peak / 1e9, "ook_band10_ghz": width / 1e9}


def sweep(corner, code, top, osdi, prefix):
    decks.deck_figures(corner, "model_sweep", code, [], stem=f"{prefix}_sweep", top=top, osdi=osdi,
                       writes=[f"sweep_code_{c}" for c in trim.CODES])
    for c in trim.CODES:
        source = corner.folder / f"sweep_code_{c}"
        frequency, _ = tone.read_columns(source, ["gain"])
        if frequency.size != 401:
            raise RecordError(f"{source} holds {frequency.size} points, not 401")
        shutil.move(source, corner.folder / f"{prefix}_sweep_code_{c}.txt")


def records(corner, result):
    """The model bench first (it writes the model of this run), then the records on it."""
    figures = agreement.model(corner, result)
    figures["settle_transistor_ns"] = decks.settle(corner, result)["settle_ns"]
    top = corner.folder / "lna_model.spice"
    osdi = [vamodel.osdi_path()]

    sweep(corner, result.code, top, osdi, "model")
    p1db, small = compression(corner, result.code, top, osdi)
    figures.update({"p1db_in_dbm": p1db, "small_signal_db": small})
    figures.update(intercept(corner, result.code, top, osdi))
    figures.update(ook(corner, result.code, top, osdi))
    model_search = trim.search(corner, top=top, osdi=osdi, stem="model_search")
    figures.update({"model_code": model_search.code, "model_offset_db": model_search.offset_db})
    transistor = decks.function(corner, result)
    shutil.move(corner.folder / "function_wave.txt", corner.folder / "transistor_function_wave.txt")
    model = decks.function(corner, result, top, osdi, "model_function")
    figures.update({"function_gain_db": model["gain_db"],
                    "function_transistor_db": transistor["gain_db"]})

    # transistors beside the model at the typical corner
    if corner.name == "tt" and not corner.seeded:
        sweep(corner, result.code, spice.TOP_CELL, (), "transistor")
        figures["transistor_small_signal_db"] = tone_gain(corner, result.code, COMPRESSION_DBM[0],
                                                          stem="transistor_tone")
        figures["transistor_at_p1db_db"] = tone_gain(corner, result.code, p1db,
                                                     stem="transistor_tone")
    return figures
