# ----------------------------------------------------------------------------
# search_plot.py    Timing picture of one closed-loop trim search
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import search, tone, trim


def trim_codes(record):
    """Code at every point of the record; an unknown bit reads as 0."""
    bits = [record.columns[name] >= search.HIGH_LEVEL for name in search.TRIM_BITS]
    return sum(bit.astype(int) << (3 - index) for index, bit in enumerate(bits))


def draw(record, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_us = record.time * 1e6
    figure, axes = pyplot.subplots(3, 1, figsize=(7.2, 5.6), sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1.4, 2]})

    # trim code
    axes[0].step(time_us, trim_codes(record), where="post", color="C0", linewidth=1.2)
    axes[0].set_ylim(-0.5, 15.5)
    axes[0].set_yticks([0, 4, 8, 12, 15])
    axes[0].set_ylabel("Trim code")

    # control and decision
    traces = (("busy", "busy"), ("sample", "sample"), ("above", "above"))
    for level, (name, label) in enumerate(reversed(traces)):
        axes[1].plot(time_us, 1.5 * level + 0.8 * record.columns[name], color="black",
                     linewidth=0.9)
    axes[1].set_yticks([1.5 * level + 0.4 for level in range(len(traces))])
    axes[1].set_yticklabels([label for _, label in reversed(traces)])
    axes[1].set_ylim(-0.3, 1.5 * len(traces))

    # output envelope against the detector's threshold
    threshold = trim.TONE_EMF / 2 * 10 ** (search.THRESHOLD_DB / 20)
    axes[2].plot(time_us, 1e3 * record.columns["envelope"], color="C1", linewidth=0.9)
    axes[2].axhline(1e3 * threshold, color="black", linestyle="--", linewidth=0.8)
    axes[2].set_ylabel("Output envelope (mV)")
    axes[2].set_xlabel("Time (us)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"Trim search in closed loop ({caption})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110,
                   metadata={"Description": "Written by goslna/search_plot.py from one "
                                            "run of benches/search_loop.sp"})
    pyplot.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m goslna.search_plot WAVE.txt OUTPUT.png CAPTION", file=sys.stderr)
        return 2
    try:
        record = search.read_record(argv[1])
    except tone.WaveformError as error:
        print(f"search_plot: {error}", file=sys.stderr)
        return 1
    if not np.any(record.columns["burst"] >= search.HIGH_LEVEL):
        print(f"search_plot: {argv[1]} holds no calibration burst", file=sys.stderr)
        return 1
    draw(record, argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
