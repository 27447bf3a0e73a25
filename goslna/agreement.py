# ----------------------------------------------------------------------------
# agreement.py    Behavioural model against the transistors
# ----------------------------------------------------------------------------

import numpy as np

from . import blocks, decks, fit, spice, tone, trim, vamodel

# gain.sp's sweep over the band
BAND_POINTS = 131
BAND_FILE = "band_gain.txt"


def measured_parameters(corner, code):
    """The model's parameters from the block runs at this corner and code."""
    measured = blocks.measure(corner, code)
    return {name: measured[name] for name in vamodel.PARAMETERS}, measured


def model_sweep(corner, params, top, osdi, stem):
    """The model's 7.9 GHz gain at each code by .ac, with its card written to top."""
    vamodel.write_top(params, top)
    names = [f"code_gain_{code}" for code in trim.CODES]
    sweep = decks.deck_figures(corner, "trim", decks.NOMINAL_CODE, names, stem=stem,
                               top=top, osdi=osdi)
    return [sweep[name] for name in names]


# ----------------------------------------------------------------------------
# Gain over the band
# ----------------------------------------------------------------------------

def band_curve(corner, code, stem, top=spice.TOP_CELL, osdi=()):
    """Gain in dB on gain.sp's grid over the band, at the code."""
    decks.deck_figures(corner, "model_band", code, [], stem=stem, top=top, osdi=osdi,
                       writes=[BAND_FILE])
    path = corner.folder / f"{stem}.txt"
    (corner.folder / BAND_FILE).replace(path)
    frequency, curves = tone.read_columns(path, ["gain"])
    if frequency.size != BAND_POINTS or not np.allclose(frequency[[0, -1]], fit.BAND, rtol=1e-9):
        raise tone.WaveformError(f"{path} is not {BAND_POINTS} points over "
                                 f"{fit.BAND[0] / 1e9:g} to {fit.BAND[1] / 1e9:g} GHz")
    return frequency, curves["gain"]


def band_error(frequency, gain, reference_frequency, reference):
    """Largest |gain - reference| in dB over a shared grid, and its frequency."""
    frequency = fit.finite_array(frequency, "frequency")
    reference_frequency = fit.finite_array(reference_frequency, "reference frequency")
    gain, reference = fit.paired(gain, reference, ("gain", "reference gain"), 2)
    if frequency.shape != gain.shape or reference_frequency.shape != reference.shape:
        raise fit.FitError("a curve and its frequencies differ in length")
    if frequency.shape != reference_frequency.shape or \
            not np.allclose(frequency, reference_frequency, rtol=1e-9, atol=0):
        raise fit.FitError("the curves lie on different frequencies")
    error = np.abs(gain - reference)
    worst = int(np.argmax(error))
    return float(error[worst]), float(frequency[worst])


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def model(corner, result):
    """Parameters from block runs at this corner, then the model beside the transistors.

    The blocks are simulated at the code that the search picked on the
    transistors, the model is written into this run's folder, and both are
    taken at 7.9 GHz and over the band by .ac at that code.
    """
    params, measured = measured_parameters(corner, result.code)
    top = corner.folder / "lna_model.spice"
    osdi = [vamodel.osdi_path()]
    model_gains = model_sweep(corner, params, top, osdi, "model_codes")

    decks.deck_figures(corner, "model_settle", result.code, [], decks.tone_params(), top=top,
                       osdi=osdi, writes=["model_settle_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "model_settle_wave.txt", ["vctl", "vout"])
    model_settle = decks.settle_figures(time, wave, corner.vdd)

    frequency, model_curve = band_curve(corner, result.code, "model_band", top, osdi)
    reference_frequency, transistor_curve = band_curve(corner, result.code, "transistor_band")
    worst, where = band_error(frequency, model_curve, reference_frequency, transistor_curve)

    # 7.9 GHz is a point of gain.sp's grid, so this is the gain bench's figure
    transistor = fit.sample_at(reference_frequency, transistor_curve, fit.FREQUENCY).real
    gain = model_gains[result.code]
    figures = {"error_db": abs(gain - transistor),
               "band_error_db": worst,
               "band_error_ghz": where / 1e9,
               "gain_db": gain,
               "gain_transistor_db": transistor,
               "step_max_db": decks.max_step(model_gains),
               "range_db": model_gains[-1] - model_gains[0],
               "settle_ns": model_settle["settle_ns"]}
    figures.update({f"param_{name}": measured[name] for name in vamodel.PARAMETERS})
    figures.update({name: measured[name] for name in blocks.wiring_names()})
    return figures
