# ----------------------------------------------------------------------------
# decks.py    Bench decks at a code and the figures they give
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import spice, tone, trim, twoport

# Nominal code, which the trim search logic holds after reset. The typical
# corner picks it or the code above (trim bench, tt seedless).
NOMINAL_CODE = 6

EDGE_NS = 1.05
FINAL_WINDOW_NS = (20.0, 30.0)
KICK_AT_NS = 5.0
PULSE_DELAY_NS = 6.0
PERIOD_NS = (5.0, 1005.0)


def tone_params():
    return {"vs": trim.TONE_EMF, "ftone": trim.FREQUENCY}


# ----------------------------------------------------------------------------
# Small-signal benches
# ----------------------------------------------------------------------------

def deck_figures(corner, name, code, expected, extra=None, stem=None, writes=(),
                 top=spice.TOP_CELL, osdi=(), includes=()):
    """Run a bench deck at a code; files that it writes are removed first, so none is stale."""
    params = dict(trim.SOURCE_GROUNDED, code=code)
    params.update(extra or {})
    for written in writes:
        (corner.folder / written).unlink(missing_ok=True)
    deck = spice.compose(corner, name, params, top, includes)
    text = spice.run_batch(deck, corner.folder, stem or name, osdi)
    return spice.parse_figures(text, expected)


BALANCE_FIGURES = ["amplitude_imbalance_db", "phase_imbalance_deg", "cm_to_dm_db",
                   "cm_rejection_db"]


def gain(corner, result):
    figures = deck_figures(corner, "gain", result.code,
                           ["gain_min_db", "gain_max_db", "gain_7g9_db"])
    figures["flatness_db"] = figures["gain_max_db"] - figures["gain_min_db"]
    figures.update(deck_figures(corner, "balance", result.code, BALANCE_FIGURES))
    return figures


def match(corner, result):
    return deck_figures(corner, "match", result.code, ["s11_max_db", "s11_7g9_db"])


def noise(corner, result):
    return deck_figures(corner, "noise", result.code, ["nf_max_db", "nf_7g9_db"])


def trim_row(corner, result):
    figures = {"offset_db": result.offset_db,
               "untrimmed_db": result.probes[NOMINAL_CODE]}
    if not corner.seeded:
        figures.update(trim_sweep(corner, result))
    return figures


def trim_sweep(corner, result):
    """Gain of all 16 codes by .ac; seeded runs only through the trim_sweep bench."""
    names = [f"code_gain_{code}" for code in trim.CODES]
    sweep = deck_figures(corner, "trim", NOMINAL_CODE, names)
    gains = [sweep[name] for name in names]
    return {"step_max_db": max_step(gains), "range_db": gains[-1] - gains[0]}


def max_step(gains):
    if len(gains) < 2:
        raise ValueError("need two or more codes")
    return max(abs(after - before) for before, after in zip(gains, gains[1:]))


# ----------------------------------------------------------------------------
# Transient benches
# ----------------------------------------------------------------------------

def settle(corner, result, source=None):
    params = tone_params()
    params.update(source or {})
    deck_figures(corner, "settle", result.code, [], params, writes=["settle_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "settle_wave.txt",
                                   ["vctl", "vout", "g1cm", "g2cm"])
    figures = settle_figures(time, wave, corner.vdd)
    edge = tone.rising_edge(time, wave["vctl"], corner.vdd / 2)
    for label, name in (("g1", "g1cm"), ("g2", "g2cm")):
        figures[f"{label}_kick_mv"] = 1e3 * excursion(time, wave[name], edge + KICK_AT_NS * 1e-9,
                                                      FINAL_WINDOW_NS)
    return figures


def settle_figures(time, wave, vdd):
    settle_s, final = tone.settle_time(time, wave["vctl"], wave["vout"], trim.FREQUENCY,
                                       vdd, tuple(t * 1e-9 for t in FINAL_WINDOW_NS))
    return {"settle_ns": settle_s * 1e9,
            "final_gain_db": 20 * math.log10(final / (trim.TONE_EMF / 2))}


def excursion(time, values, at, final_window_ns):
    begin, end = (t * 1e-9 for t in final_window_ns)
    final = np.mean(values[(time >= begin) & (time <= end)])
    return float(np.interp(at, time, values) - final)


def settle_open(corner, result):
    """Turn-on with the source's common mode left open (1 Gohm to board ground)."""
    figures = settle(corner, result, {"rref": 1e9})
    return {name: figures[name] for name in ("settle_ns", "final_gain_db")}


CHIP_RETURN = {"rchip": 1e-3, "rboard": 1e9}
BOARD_RETURN = {"rchip": 1e9, "rboard": 1e-3}
STABILITY_CASES = (("dm", -1, 100.0, CHIP_RETURN),
                   ("cm", 1, 25.0, CHIP_RETURN),
                   ("cm_board", 1, 25.0, BOARD_RETURN))


def stability(corner, result):
    """mu over the whole sweep, and over the frequencies where the differential gain exceeds 0 dB.

    Near 0.1 GHz the input is an almost lossless reflection and mu tends to
    1 for any passive two-port, so the second figure gives the margin where
    the stages have gain.
    """
    figures = {}
    gain_band = None
    for mode, sign, impedance, ground in STABILITY_CASES:
        deck_figures(corner, "stability", result.code, [], dict(ground, nsign=sign),
                     f"stability_{mode}", writes=["stability_in.txt", "stability_out.txt"])
        runs = []
        for name in ("stability_in.txt", "stability_out.txt"):
            frequency, v = twoport.read_ac(corner.folder / name, PORT_NODES)
            runs.append(port_quantities(v, sign))
            (corner.folder / name).rename(corner.folder / f"{mode}_{name}")
        s = twoport.scattering(runs[0], runs[1], (impedance, impedance))
        lowest, where = twoport.worst_mu(frequency, s)
        figures[f"mu_{mode}_min"] = lowest
        figures[f"mu_{mode}_ghz"] = where / 1e9
        if gain_band is None:
            gain_band = (frequency, twoport.gain_above_unity(s))
        if not np.array_equal(frequency, gain_band[0]):
            raise tone.WaveformError("stability sweeps on different frequencies")
        lowest, where = twoport.worst_mu(frequency, s, gain_band[1])
        figures[f"mu_{mode}_gain_min"] = lowest
        figures[f"mu_{mode}_gain_ghz"] = where / 1e9
    selected = gain_band[0][gain_band[1]]
    figures["gain_from_ghz"] = selected[0] / 1e9
    figures["gain_to_ghz"] = selected[-1] / 1e9
    return figures


PORT_NODES = ["rfp", "rfn", "sp", "sn", "sref", "outp", "outn", "op", "on", "tref"]


def port_quantities(v, sign):
    """Port voltage and current into the LNA, differential (sign -1) or common mode (+1).

    Each port's voltages are taken against its own return (sref for the
    source, tref for the termination), so that a return on the chip's
    ground does not count the bounce of that ground as signal.
    """
    into = {"rfp": (v["sp"] - v["rfp"]) / 50, "rfn": (v["sn"] - v["rfn"]) / 50,
            "outp": (v["op"] - v["outp"]) / 50, "outn": (v["on"] - v["outn"]) / 50}
    port = {"rfp": v["rfp"] - v["sref"], "rfn": v["rfn"] - v["sref"],
            "outp": v["outp"] - v["tref"], "outn": v["outn"] - v["tref"]}
    if sign < 0:
        return (port["rfp"] - port["rfn"], (into["rfp"] - into["rfn"]) / 2,
                port["outp"] - port["outn"], (into["outp"] - into["outn"]) / 2)
    return ((port["rfp"] + port["rfn"]) / 2, into["rfp"] + into["rfn"],
            (port["outp"] + port["outn"]) / 2, into["outp"] + into["outn"])


def function(corner, result, top=spice.TOP_CELL, osdi=(), stem=None):
    """The pulse at a fixed code; the closed loop of the function rows is in search.py."""
    params = tone_params()
    params["tpulse"] = f"{(EDGE_NS + PULSE_DELAY_NS):.4g}n"
    deck_figures(corner, "function", result.code, [], params, stem=stem, top=top, osdi=osdi,
                 writes=["function_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "function_wave.txt", ["vctl", "vout"])
    return {"gain_db": pulse_gain_db(time, wave["vctl"], wave["vout"], corner.vdd)}


def pulse_gain_db(time, control, output, vdd):
    """Peak envelope 4 to 9 ns after the control edge, in dB over the pulse's half EMF."""
    edge = tone.rising_edge(time, control, vdd / 2)
    shape = tone.envelope(time, output, trim.FREQUENCY)
    window = (time >= edge + 4e-9) & (time <= edge + 9e-9) & np.isfinite(shape)
    if not np.any(window):
        raise tone.WaveformError("no envelope points around the pulse")
    peak = float(np.max(shape[window]))
    if peak <= 0:
        raise tone.WaveformError("no pulse at the output")
    return 20 * math.log10(peak / (trim.TONE_EMF / 2))


def power(corner, result):
    deck_figures(corner, "power", result.code, [], writes=["power_wave.txt"])
    time, wave = tone.read_columns(corner.folder / "power_wave.txt", ["isup", "vctl"])
    return supply_figures(time, wave["isup"], corner.vdd)


def window_mean(time, values, begin, end):
    """Mean of a piecewise-linear waveform over [begin, end], on its own time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise tone.WaveformError("waveform time does not increase or holds a non-number")
    if not (time[0] <= begin < end <= time[-1]):
        raise tone.WaveformError("averaging window outside the waveform")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (end - begin))


def supply_figures(time, current, vdd):
    begin, end = (t * 1e-9 for t in PERIOD_NS)
    average = window_mean(time, current, begin, end)
    on = window_mean(time, current, 30e-9, 39e-9)
    off = window_mean(time, current, 500e-9, 1000e-9)
    return {"average_uw": 1e6 * vdd * average,
            "on_ma": 1e3 * on,
            "off_ua": 1e6 * off}


# Finger ratios of the RF devices to their replicas
STAGE1_RATIO = 26
STAGE2_RATIO = 10


def trim_range(corner, result):
    """Exponent k of gain against bias current, and the replica-to-stage ratios."""
    quantities = ("gain", "replica1", "stage1", "replica2", "stage2")
    names = [f"code_{quantity}_{code}" for quantity in quantities for code in trim.CODES]
    sweep = deck_figures(corner, "trim_range", NOMINAL_CODE, names)
    series = {quantity: np.array([sweep[f"code_{quantity}_{code}"] for code in trim.CODES])
              for quantity in quantities}
    exponents = exponent_steps(series["gain"], series["replica1"])
    nominal = NOMINAL_CODE
    return {"k_min": float(np.min(exponents)), "k_max": float(np.max(exponents)),
            "range_db": float(series["gain"][-1] - series["gain"][0]),
            "step_max_db": max_step(list(series["gain"])),
            "untrimmed_db": float(series["gain"][nominal]),
            "replica1_ua": 1e6 * float(series["replica1"][nominal]),
            "replica2_ua": 1e6 * float(series["replica2"][nominal]),
            "ratio1": float(series["stage1"][nominal] / series["replica1"][nominal] / STAGE1_RATIO),
            "ratio2": float(series["stage2"][nominal] / series["replica2"][nominal] / STAGE2_RATIO)}


def exponent_steps(gains_db, currents):
    """k of gain ∝ I^k between adjacent codes."""
    gains_db = np.asarray(gains_db, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if gains_db.shape != currents.shape or gains_db.size < 2 or np.any(currents <= 0):
        raise ValueError("need two or more codes with positive currents")
    current_db = 20 * np.log10(currents[1:] / currents[:-1])
    if np.any(current_db <= 0):
        raise ValueError("bias current does not rise with code")
    return np.diff(gains_db) / current_db


def curves(corner, result):
    """Datasheet curves at the picked code, read back here so that a bad run fails."""
    written = ["curves_ac.txt", "curves_noise.txt"]
    deck_figures(corner, "curves", result.code, [], writes=written)
    frequency, _ = tone.read_columns(corner.folder / written[0], ["gain", "s11"])
    noise_frequency, _ = tone.read_columns(corner.folder / written[1], ["nf"])
    if not np.array_equal(frequency, noise_frequency):
        raise tone.WaveformError("gain and noise on different frequencies")
    return {"points": frequency.size}
