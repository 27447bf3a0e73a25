# ----------------------------------------------------------------------------
# plots.py    Datasheet curves from the curves bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from . import tone

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BAND_GHZ = (7.2, 8.5)


def load(folder):
    curves = {}
    for corner in CORNERS:
        frequency, ac = tone.read_columns(folder / corner / "curves_ac.txt", ["gain", "s11"])
        _, noise = tone.read_columns(folder / corner / "curves_noise.txt", ["nf"])
        curves[corner] = (frequency / 1e9, ac["gain"], ac["s11"], noise["nf"])
    return curves


def draw(curves, output, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    panels = (("Gain (dB)", 1, 24), ("S11 (dB)", 2, -6), ("NF (dB)", 3, 8))
    for axis, (label, column, limit) in zip(axes, panels):
        for corner, series in curves.items():
            axis.plot(series[0], series[column], label=corner, linewidth=1.2)
        axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(ncol=4, fontsize=8, loc="lower center")
    axes[-1].set_xlabel("Frequency (GHz)")
    axes[0].set_title(f"UWB LNA at the picked trim code ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90,
                   metadata={"Description": "Written by make plots (goslna/plots.py) "
                                            "from the curves bench"})


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m goslna.plots RUN_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    try:
        curves = load(Path(argv[1]))
    except tone.WaveformError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    draw(curves, argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
