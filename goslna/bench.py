# ----------------------------------------------------------------------------
# bench.py    Command benches: trim search, then the bench deck
# ----------------------------------------------------------------------------

import sys

from . import agreement, decks, noise_budget, records, search, spice, tone, trim

# The function bench's Python search aims at the detector's threshold, so
# that its reference code follows the on-chip search's rule
SEARCH_TARGETS = {"function": search.THRESHOLD_DB}

BENCHES = {
    "gain":        decks.gain,
    "match":       decks.match,
    "noise":       decks.noise,
    "trim":        decks.trim_row,
    "trim_sweep":  decks.trim_sweep,
    "settle":      decks.settle,
    "function":    search.function,
    "power":       decks.power,
    "stability":   decks.stability,
    "settle_open": decks.settle_open,
    "trim_range":  decks.trim_range,
    "curves":      decks.curves,
    "model":       agreement.model,
    "records":     records.records,
    "noise_budget": noise_budget.noise_budget,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m goslna.bench " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        corner = spice.Corner()
        extra = [decks.NOMINAL_CODE] if argv[1] == "trim" else []
        target = SEARCH_TARGETS.get(argv[1], trim.TARGET_DB)
        result = trim.search(corner, target, extra_codes=extra)
        print(result.message())
        figures = {"picked_code": result.code}
        figures.update(BENCHES[argv[1]](corner, result))
    except (spice.SpiceError, tone.WaveformError, trim.TrimError, ValueError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
