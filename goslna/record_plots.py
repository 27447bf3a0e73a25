# ----------------------------------------------------------------------------
# record_plots.py    Datasheet curves from the records on the model
# ----------------------------------------------------------------------------

import csv
import io
import sys
from pathlib import Path

import numpy as np

from . import spice, tone, trim
from .records import COMPRESSION_DBM
from .plots import BAND_GHZ, CORNERS
SWEEP_POINTS = 401
SWEEP_AT_7G9 = 190      # 6 to 10 GHz in 10 MHz steps
FIGURES = ("picked_code", "model_code", "gain_db", "gain_transistor_db", "p1db_in_dbm",
           "small_signal_db", "settle_ns", "settle_transistor_ns")
TRANSISTOR_FIGURES = ("transistor_small_signal_db", "transistor_at_p1db_db")


def run_folder(root, corner):
    folder = Path(root) / "spec" / "records" / corner
    if not folder.is_dir():
        raise tone.WaveformError(f"no records run at {corner} in {root}")
    return folder


def figures_of(folder, names):
    return spice.parse_figures((folder / "command.log").read_text(), list(names))


def sweep_of(folder, prefix):
    gains = []
    for code in trim.CODES:
        frequency, wave = tone.read_columns(folder / f"{prefix}_sweep_code_{code}.txt", ["gain"])
        if frequency.size != SWEEP_POINTS:
            raise tone.WaveformError(f"{prefix} sweep at code {code} has {frequency.size} points")
        gains.append(wave["gain"])
    return frequency / 1e9, np.array(gains)


def load(root):
    records = {}
    for corner in CORNERS:
        folder = run_folder(root, corner)
        entry = {"figures": figures_of(folder, FIGURES), "model": sweep_of(folder, "model")}
        data = np.loadtxt(folder / "compression.txt", ndmin=2)
        entry["compression"] = (data[:, 0], data[:, 1])
        data = np.loadtxt(folder / "ook_spectrum.txt", ndmin=2)
        entry["spectrum"] = (data[:, 0] / 1e9, data[:, 1])
        if corner == "tt":
            entry["figures"].update(figures_of(folder, TRANSISTOR_FIGURES))
            entry["transistor"] = sweep_of(folder, "transistor")
            entry["transistor_wave"] = tone.read_columns(folder / "settle_wave.txt",
                                                         ["vctl", "vout", "g1cm", "g2cm"])
            entry["model_wave"] = tone.read_columns(folder / "model_settle_wave.txt", ["vctl", "vout"])
        records[corner] = entry
    return records


def envelope_gain(time, wave, vdd):
    edge = tone.rising_edge(time, wave["vctl"], vdd / 2)
    shape = tone.envelope(time, wave["vout"], trim.FREQUENCY) / (trim.TONE_EMF / 2)
    return (time - edge) * 1e9, shape


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def draw(records, folder, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    note = {"Description": f"Written by make record-plots (goslna/record_plots.py), {run}"}
    folder = Path(folder)
    typical = records["tt"]

    # gain against frequency at every code and corner, transistors at tt
    figure, axes = pyplot.subplots(2, 2, figsize=(8.0, 5.6), sharex=True, sharey=True)
    _, transistor = typical["transistor"]
    for axis, (corner, entry) in zip(axes.flat, records.items()):
        frequency, model = entry["model"]
        picked = int(entry["figures"]["picked_code"])
        for other in range(16):
            axis.plot(frequency, model[other], color="0.75", linewidth=0.6)
        axis.plot(frequency, model[picked], color="C0", linewidth=1.4, label=f"model, code {picked}")
        if corner == "tt":
            axis.plot(frequency, transistor[picked], "--", color="C3", linewidth=1.4,
                      label=f"transistors, code {picked}")
        axis.axvspan(*BAND_GHZ, color="0.94", zorder=0)
        axis.axhline(24, color="black", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.legend(fontsize=7, loc="lower center")
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("Gain (dB)")
    figure.suptitle(f"Gain at all 16 codes on the model, picked code in colour ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "model_gain.png", dpi=80, metadata=note)
    pyplot.close(figure)

    # gain against code at 7.9 GHz
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    codes = list(trim.CODES)
    for corner, entry in records.items():
        axis.plot(codes, entry["model"][1][:, SWEEP_AT_7G9], marker=".", label=f"model {corner}")
    axis.plot(codes, transistor[:, SWEEP_AT_7G9], "k--", marker="x", label="transistors tt")
    axis.axhline(trim.TARGET_DB, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Gain at 7.9 GHz (dB)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Gain against trim code, target dotted ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "gain_code.png", dpi=90, metadata=note)
    pyplot.close(figure)

    # turn-on envelope at tt
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    vdd = 1.2
    for name, label in (("transistor_wave", "transistors"), ("model_wave", "model")):
        time, shape = envelope_gain(*typical[name], vdd)
        axis.plot(time, shape, label=label, linewidth=1.2)
    final = envelope_gain(*typical["transistor_wave"], vdd)[1]
    level = float(np.nanmean(final[-2000:]))
    axis.axhspan(0.9 * level, 1.1 * level, color="0.92", zorder=0)
    axis.set_xlim(-0.5, 10)
    axis.set_xlabel("Time after the Vctrl edge (ns)")
    axis.set_ylabel("Envelope gain (V/V)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Turn-on at tt, 7.9 GHz tone, ±10% band shaded ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "turn_on.png", dpi=90, metadata=note)
    pyplot.close(figure)

    # compression and OOK spectrum
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8.0, 3.4))
    for corner, entry in records.items():
        left.plot(*entry["compression"], label=corner, linewidth=1.2)
        right.plot(*entry["spectrum"], label=corner, linewidth=0.8)
    figures = typical["figures"]
    left.plot([COMPRESSION_DBM[0], figures["p1db_in_dbm"]],
              [figures["transistor_small_signal_db"], figures["transistor_at_p1db_db"]],
              "kx", label="transistors tt")
    left.set_xlabel("Available input power (dBm)")
    left.set_ylabel("Gain at 7.9 GHz (dB)")
    left.legend(fontsize=7)
    left.grid(True, linewidth=0.3)
    left.set_title("Compression, model", fontsize=9)
    right.axvspan(*BAND_GHZ, color="0.94", zorder=0)
    right.set_xlim(5, 11)
    right.set_ylim(-60, 3)
    right.set_xlabel("Frequency (GHz)")
    right.set_ylabel("Output power (dB, 50 MHz)")
    right.grid(True, linewidth=0.3)
    right.set_title("1 Mbps OOK train, 16 symbols, model", fontsize=9)
    figure.suptitle(run, fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "large_signal.png", dpi=90, metadata=note)
    pyplot.close(figure)


RECORD_ROWS = (
    ("picked_code", "Code picked on the transistors", "{:.0f}"),
    ("model_code", "Code picked by the search on the model", "{:.0f}"),
    ("model_offset_db", "Model's gain at its code less 28.5 dB (dB)", "{:+.2f}"),
    ("gain_db", "Model gain at 7.9 GHz, picked code (dB)", "{:.2f}"),
    ("gain_transistor_db", "Transistor gain at 7.9 GHz, picked code (dB)", "{:.2f}"),
    ("p1db_in_dbm", "Input 1 dB compression, model (dBm)", "{:.1f}"),
    ("iip3_at_45_dbm", "IIP3 from tones of -45 dBm, model (dBm)", "{:.1f}"),
    ("iip3_at_40_dbm", "IIP3 from tones of -40 dBm, model (dBm)", "{:.1f}"),
    ("ook_peak_ghz", "OOK train, spectral peak, model (GHz)", "{:.2f}"),
    ("ook_band10_ghz", "OOK train, width 10 dB down, model (GHz)", "{:.2f}"),
    ("function_gain_db", "Pulse gain after turn-on, model (dB)", "{:.2f}"),
    ("function_transistor_db", "Pulse gain after turn-on, transistors (dB)", "{:.2f}"),
    ("settle_ns", "Settling, model (ns)", "{:.2f}"),
    ("settle_transistor_ns", "Settling, transistors (ns)", "{:.2f}"),
)
TYPICAL_ROWS = (
    ("transistor_small_signal_db", "Transistor gain at -50 dBm, tone transient (dB)", "{:.2f}"),
    ("transistor_at_p1db_db", "Transistor gain at the model's P1dB input (dB)", "{:.2f}"),
)


def records_table(root, run):
    """The records' figures at every corner, as CSV with the run in its comment."""
    names = [name for name, _, _ in RECORD_ROWS]
    runs = {corner: figures_of(run_folder(root, corner), names) for corner in CORNERS}
    typical = figures_of(run_folder(root, "tt"), [name for name, _, _ in TYPICAL_ROWS])
    rows = [["Figure"] + list(CORNERS)]
    for name, label, form in RECORD_ROWS:
        rows.append([label] + [form.format(runs[corner][name]) for corner in CORNERS])
    for name, label, form in TYPICAL_ROWS:
        rows.append([label, form.format(typical[name])] + [""] * (len(CORNERS) - 1))
    text = io.StringIO()
    text.write(f"# generated by make record-plots (goslna/record_plots.py) from {run}\n")
    csv.writer(text, lineterminator="\n").writerows(rows)
    return text.getvalue()


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m goslna.record_plots RECORDS_FOLDER OUTPUT_FOLDER TABLE.csv RUN_NAME",
              file=sys.stderr)
        return 2
    try:
        records = load(argv[1])
        text = records_table(argv[1], argv[4])
    except (tone.WaveformError, spice.SpiceError, OSError, ValueError) as error:
        print(f"record-plots: {error}", file=sys.stderr)
        return 1
    draw(records, argv[2], argv[4])
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
