# ----------------------------------------------------------------------------
# conditions.py    Gain at a fixed trim code over the conditions
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, decks, spice, trim
from .datasheet import table

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "benches/conditions/lna.toml"
BENCH  = "conditions"

CONDITIONS      = ("tt", "tt_1v08", "tt_1v32", "ss_hot", "ss_cold", "ff_cold",
                   "ff_hot", "ss_bcs", "ff_wcs", "ss_mixed", "ff_mixed")
PASSIVE_CORNERS = ("bcs", "wcs")

NOMINAL_CODE = decks.NOMINAL_CODE
CODES        = trim.CODES
TARGET_DB    = trim.TARGET_DB
REACH_CODES  = (2, 13)

BAND_FIGURES = ("band_min_db", "band_max_db", "flatness_db", "nominal_db",
                "s11_max_db", "nf_max_db")
CODE_PREFIX  = "code_gain_"

# nominal_db and code_gain_6 are the same point from two analyses
SAME_POINT_DB = 0.01

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven",
                "eight", "nine", "ten", "eleven", "twelve")


class ConditionsError(ValueError):
    """A run or corner file that the conditions table cannot be made from."""


@dataclass
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def matched(self):
        """rppd and cap_cmim at the same corner of the kit."""
        return self.res == self.cap


@dataclass
class Result:
    condition: Condition
    figures: dict
    code_gains: list

    @property
    def nominal(self):
        return self.figures["nominal_db"]

    @property
    def range(self):
        return self.code_gains[-1] - self.code_gains[0]

    @property
    def largest_step(self):
        return decks.max_step(self.code_gains)


# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------

def corner_tables(path, root):
    """Corner entries of the configuration and of every file that it includes."""
    try:
        tables = datasheet.included_tables(path, root, set())
    except datasheet.DatasheetError as error:
        raise ConditionsError(str(error)) from None
    entries = []
    for own in tables:
        own_entries = own.get("corner", [])
        if not isinstance(own_entries, list):
            raise ConditionsError(f"{path} or an included file has a corner that is not a [[corner]] table")
        entries.extend((path, entry) for entry in own_entries)
    return entries


def make_condition(path, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ConditionsError(f"a [[corner]] of {path} has no name")
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise ConditionsError(f"corner {name} of {path} has no {key}")
    if not isinstance(entry["process"], str):
        raise ConditionsError(f"corner {name} of {path} has process {entry['process']!r}")
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ConditionsError(f"corner {name} of {path} has {key} {value!r}, not a number")

    # an absent res or cap is the kit's typical library
    passives = {}
    for key in ("res", "cap"):
        value = entry.get(key, "typical")
        if value != "typical" and value not in PASSIVE_CORNERS:
            raise ConditionsError(f"corner {name} of {path} has {key} {value!r}, "
                                  f"not one of {', '.join(PASSIVE_CORNERS)}")
        passives[key] = value

    return Condition(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                     temp=float(entry["temp"]), res=passives["res"], cap=passives["cap"])


def load_conditions(config=CONFIG, root=ROOT):
    """Every condition of CONDITIONS, from the configuration and its includes."""
    root = Path(root)
    found = {}
    for path, entry in corner_tables(root / config, root):
        condition = make_condition(path, entry)
        if condition.name in found:
            raise ConditionsError(f"corner {condition.name} is defined twice")
        found[condition.name] = condition

    missing = [name for name in CONDITIONS if name not in found]
    if missing:
        raise ConditionsError(f"{config} and its includes define no corner {', '.join(missing)}")
    return [found[name] for name in CONDITIONS]


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def parse_number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ConditionsError(f"{source}: {name} = {text!r} is not a number")
    return value


def parse_log(text, source):
    """Band figures by name, and the gain of every code in code order."""
    figures = {}
    gains = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()

        if name in BAND_FIGURES:
            target, key = figures, name
        elif name.startswith(CODE_PREFIX):
            suffix = name[len(CODE_PREFIX):]
            if not suffix.isdigit() or int(suffix) not in CODES:
                raise ConditionsError(f"{source}: {name} names no trim code 0 to {CODES[-1]}")
            target, key = gains, int(suffix)
        else:
            continue

        if key in target:
            raise ConditionsError(f"{source}: {name} is printed twice")
        target[key] = parse_number(raw, name, source)

    absent = [name for name in BAND_FIGURES if name not in figures]
    if absent:
        raise ConditionsError(f"{source} has no {', '.join(absent)}")
    gaps = [str(code) for code in CODES if code not in gains]
    if gaps:
        raise ConditionsError(f"{source} has no code_gain at code {', '.join(gaps)}")

    code_gains = [gains[code] for code in CODES]
    if abs(code_gains[NOMINAL_CODE] - figures["nominal_db"]) > SAME_POINT_DB:
        raise ConditionsError(f"{source}: nominal_db {figures['nominal_db']:g} and "
                              f"{CODE_PREFIX}{NOMINAL_CODE} {code_gains[NOMINAL_CODE]:g} differ, "
                              f"so the code sweep does not set the codes that the bench names")
    return figures, code_gains


def load_run(folder, conditions):
    folder = Path(folder)
    if not folder.is_dir():
        raise ConditionsError(f"there is no run folder {folder}")
    results = []
    for condition in conditions:
        log = folder / "spec" / BENCH / condition.name / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise ConditionsError(f"the run has no {log}, so {condition.name} is missing") from None

        # an ngspice error voids the run even when every figure was printed
        try:
            spice.check_output(text, allow_recovered=True)
        except spice.SpiceError as error:
            raise ConditionsError(f"{log}: {error}") from None
        figures, code_gains = parse_log(text, log)
        results.append(Result(condition, figures, code_gains))
    return results


# ----------------------------------------------------------------------------
# Section
# ----------------------------------------------------------------------------

def count_words(number):
    return NUMBER_WORDS[number] if number < len(NUMBER_WORDS) else str(number)


def least(results, value):
    """Result with the least value, the first in condition order on a tie."""
    return min(results, key=value)


def greatest(results, value):
    """Result with the greatest value, the first in condition order on a tie."""
    return max(results, key=value)


def spread(results):
    """Span of the nominal gain, with the results at its two ends."""
    low = least(results, lambda result: result.nominal)
    high = greatest(results, lambda result: result.nominal)
    return high.nominal - low.nominal, low, high


def table_line(result):
    condition = result.condition
    gains = result.code_gains
    return [condition.name, condition.process, f"{condition.vdd:g}", f"{condition.temp:g}",
            condition.res, condition.cap,
            f"{result.nominal:.2f}", f"{gains[0]:.2f}", f"{gains[-1]:.2f}",
            f"{result.range:.2f}", f"{result.largest_step:.2f}",
            f"{result.figures['flatness_db']:.2f}", f"{result.figures['s11_max_db']:.2f}",
            f"{result.figures['nf_max_db']:.2f}"]


def spread_sentence(results):
    matched = [result for result in results if result.condition.matched]
    if not matched:
        raise ConditionsError("no condition has rppd and cap_cmim at the same corner")
    width, low, high = spread(matched)
    text = (f"Over the {count_words(len(matched))} conditions whose rppd and cap_cmim share "
            f"a corner, the gain at code {NOMINAL_CODE} spans {width:.2f} dB, from "
            f"{low.nominal:.2f} dB at {low.condition.name} to {high.nominal:.2f} dB at "
            f"{high.condition.name}.")
    width, low, high = spread(results)
    text += (f" Over all {count_words(len(results))} it spans {width:.2f} dB, from "
             f"{low.nominal:.2f} dB at {low.condition.name} to {high.nominal:.2f} dB at "
             f"{high.condition.name}.")
    return text


def reach_sentence(results):
    bottom, top = REACH_CODES
    low = least(results, lambda result: result.code_gains[top])
    high = greatest(results, lambda result: result.code_gains[bottom])
    text = (f"The least gain at code {top} is {low.code_gains[top]:.2f} dB "
            f"({low.condition.name}) and the greatest at code {bottom} is "
            f"{high.code_gains[bottom]:.2f} dB ({high.condition.name}).")

    short = [result.condition.name for result in results
             if not result.code_gains[bottom] <= TARGET_DB <= result.code_gains[top]]
    if short:
        text += (f" The target of {TARGET_DB:g} dB lies outside codes {bottom} to {top} "
                 f"at {', '.join(short)}.")
    else:
        text += (f" The target of {TARGET_DB:g} dB therefore lies within codes {bottom} "
                 f"to {top} at every condition, as the trim search logic needs.")
    return text


def render(results, run):
    header = ["Condition", "Process", "Supply (V)", "Temperature (C)", "rppd", "cap_cmim",
              f"Gain at code {NOMINAL_CODE} (dB)", f"Gain at code {CODES[0]} (dB)",
              f"Gain at code {CODES[-1]} (dB)", "Range (dB)", "Largest step (dB)",
              "Flatness (dB)", "S11 (dB)", "NF (dB)"]
    introduction = (f"The figures below come from {run}, with the trim held at code "
                    f"{NOMINAL_CODE} at every condition and no trim search, which leaves the "
                    f"spread that the trim must cover in view. The gains are taken at 7.9 GHz, "
                    f"and the flatness, S11 and NF over 7.2 to 8.5 GHz at code {NOMINAL_CODE}. The "
                    f"range is the gain at code {CODES[-1]} less that at code {CODES[0]}, and "
                    f"the largest step is the largest change of gain between adjacent codes.")
    sections = [
        [f".. Generated by make conditions (goslna/conditions.py) from {run}. Do not edit."],
        [introduction],
        table(header, [table_line(result) for result in results]),
        [spread_sentence(results)],
        [reach_sentence(results)],
    ]
    return "\n\n".join("\n".join(section) for section in sections) + "\n"


def generate(folder, run, config=CONFIG, root=ROOT):
    return render(load_run(folder, load_conditions(config, root)), run)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m goslna.conditions RUN_FOLDER OUTPUT.rst RUN_NAME", file=sys.stderr)
        return 2
    try:
        text = generate(argv[1], argv[3])
    except ConditionsError as error:
        print(f"conditions: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
