# ----------------------------------------------------------------------------
# agreement.py    Behavioural model against the transistors
# ----------------------------------------------------------------------------

from . import blocks, decks, tone, trim, vamodel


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


def model(corner, result):
    """Parameters from block runs at this corner, then the model beside the transistors.

    The blocks are simulated at the code that the search picked on the
    transistors, the model is written into this run's folder, and both are
    taken at 7.9 GHz by .ac at that code.
    """
    params, measured = measured_parameters(corner, result.code)
    top = corner.folder / "lna_model.spice"
    osdi = [vamodel.osdi_path()]
    model_gains = model_sweep(corner, params, top, osdi, "model_codes")
    transistor = decks.deck_figures(corner, "gain", result.code, ["gain_7g9_db"], stem="model_gain")

    decks.deck_figures(corner, "model_settle", result.code, [], decks.tone_params(), top=top,
                       osdi=osdi, writes=["model_settle_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "model_settle_wave.txt", ["vctl", "vout"])
    model_settle = decks.settle_figures(time, wave, corner.vdd)

    gain = model_gains[result.code]
    figures = {"error_db": abs(gain - transistor["gain_7g9_db"]),
               "gain_db": gain,
               "gain_transistor_db": transistor["gain_7g9_db"],
               "step_max_db": decks.max_step(model_gains),
               "range_db": model_gains[-1] - model_gains[0],
               "settle_ns": model_settle["settle_ns"]}
    figures.update({f"param_{name}": measured[name] for name in vamodel.PARAMETERS})
    return figures
