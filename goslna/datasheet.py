# ----------------------------------------------------------------------------
# datasheet.py    Electrical characteristics tables from a sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import math
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
CONFIG = "signoff/lna.toml"
TYPICAL = "tt"
MODEL_BENCH = "model"
# what a bench that no corner bears on runs, for the source column and the
# row's sentence; every such bench of the configuration must be named here
NO_CORNER_SOURCES = {
    "search_logic": ("RTL and model", "from the RTL in closed loop with the model"),
    "search_reset": ("RTL", "from the RTL alone in Icarus"),
    "search_flow": ("routed RTL", "from the RTL placed and routed by the kit's OpenROAD flow"),
}
SIGNIFICANT = 4


class DatasheetError(ValueError):
    """A run, report or configuration that the tables cannot be made from."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    corners: list
    samples: int
    combinations: int
    stretch: bool
    no_corners: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Value:
    where: str
    corner: str
    sample: int | None
    conditions: str
    value: float


@dataclass
class Configuration:
    name: str
    corners: dict
    rows: dict
    drawn: list
    passive: list


@dataclass
class Summary:
    row: Row
    values: list = field(default_factory=list)
    verdict: str = ""

    def worst(self):
        """Value nearest its limit, the first in file order on a tie."""
        row = self.row
        if row.minimum is None and row.maximum is None:
            return None

        def margin(value):
            margins = []
            if row.minimum is not None:
                margins.append(value.value - row.minimum)
            if row.maximum is not None:
                margins.append(row.maximum - value.value)
            return min(margins)

        return min(self.values, key=margin)

    def typical(self):
        """Value at tt, or the mean of its samples."""
        values = [value.value for value in self.values
                  if value.corner == TYPICAL and not value.conditions]
        return statistics.fmean(values) if values else None


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"configuration {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {path} cannot be read: {error}") from None


def included_tables(path, root, seen):
    """The file's included tables ahead of its own, as signoff orders rows."""
    if path in seen:
        raise DatasheetError(f"configuration {path} is included twice")
    seen.add(path)
    own = read_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = []
    for include in includes:
        tables.extend(included_tables(root / include, root, seen))
    return tables + [own]


def make_row(spec, corners, no_corners):
    if "name" not in spec or "figure" not in spec:
        raise DatasheetError("a [[spec]] row lacks its name or figure")
    name = spec["name"]
    row_corners = spec.get("corners", list(corners))
    for corner in row_corners:
        if corner not in corners:
            raise DatasheetError(f"row {name} names corner {corner}, which is not defined")

    combinations = 1
    for setting in spec.get("at", {}).values():
        if isinstance(setting, list):
            combinations *= len(setting)

    return Row(name=name, figure=spec["figure"], unit=spec.get("unit", ""),
               about=spec.get("about", ""), minimum=spec.get("min"), maximum=spec.get("max"),
               corners=row_corners, samples=spec.get("samples", 0),
               combinations=combinations, stretch=spec.get("stretch", False),
               no_corners=no_corners.get(spec["figure"].split(".")[0], ""))


def no_corner_benches(tables):
    """Reason of every bench that no corner bears on, by bench name."""
    reasons = {}
    for table in tables:
        for bench in table.get("bench", []):
            if "no_corners" not in bench:
                continue
            name = bench.get("name", "")
            if name not in NO_CORNER_SOURCES:
                raise DatasheetError(f"bench {name} simulates no corner, and the datasheet "
                                     f"does not know what it runs")
            reasons[name] = bench["no_corners"]
    return reasons


def load_configuration(path, root=None):
    """The configuration and its included files, their paths taken from root."""
    path = Path(path)
    root = Path.cwd() if root is None else Path(root)
    tables = included_tables(path, root, set())

    corners = {}
    for table in tables:
        for corner in table.get("corner", []):
            if not all(key in corner for key in ("name", "process", "vdd", "temp")):
                raise DatasheetError(f"a corner of {path} lacks its name, process, vdd or temp")
            corners[corner["name"]] = corner
    if not corners:
        raise DatasheetError(f"configuration {path} has no corners")

    no_corners = no_corner_benches(tables)
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            row = make_row(spec, corners, no_corners)
            if row.name in rows:
                raise DatasheetError(f"row {row.name} is defined twice")
            rows[row.name] = row

    cells = [cell for table in tables for cell in table.get("cell", [])]
    return Configuration(name=tables[-1].get("name", path.stem),
                         corners=corners,
                         rows=rows,
                         drawn=[cell["name"] for cell in cells if "layout" in cell],
                         passive=[cell["name"] for cell in cells if "layout" not in cell])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def parse_where(text):
    """Corner, sample and conditions of a where entry ("ss_cold sample 7")."""
    words = text.split()
    if not words:
        raise DatasheetError("a where entry is empty")
    corner, rest = words[0], words[1:]
    sample = None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise DatasheetError(f"cannot read the sample of where entry '{text}'")
        sample = int(rest[1])
        rest = rest[2:]
    for condition in rest:
        if "=" not in condition:
            raise DatasheetError(f"cannot read condition '{condition}' of where entry '{text}'")
    return corner, sample, " ".join(rest)


def read_values(path, configuration):
    """Values of spec/values.csv by row, in file order."""
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"there is no {path}") from None

    values = {}
    with handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise DatasheetError(f"{path} lacks the column {', '.join(missing)}")

        for line, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values():
                raise DatasheetError(f"{path} line {line} does not have {len(header)} fields")
            name = entry["row"]
            row = configuration.rows.get(name)
            if row is None:
                raise DatasheetError(f"{path} line {line}: row {name} is not in the configuration")
            try:
                number = float(entry["value"])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise DatasheetError(f"{path} line {line}: value '{entry['value']}' "
                                     f"of row {name} is not a number")
            if entry["unit"] != row.unit:
                raise DatasheetError(f"{path} line {line}: row {name} is in '{entry['unit']}', "
                                     f"the configuration gives '{row.unit}'")
            corner, sample, conditions = parse_where(entry["where"])
            values.setdefault(name, []).append(
                Value(entry["where"], corner, sample, conditions, number))
    return values


def check_coverage(row, values):
    """Every corner of the row holds its samples and conditions once each."""
    places = set()
    for value in values:
        if value.corner not in row.corners:
            raise DatasheetError(f"row {row.name} has a value at {value.where}, "
                                 f"outside its corners {', '.join(row.corners)}")
        if (value.sample is None) != (row.samples == 0):
            raise DatasheetError(f"row {row.name} has {row.samples} samples, "
                                 f"but a value at {value.where}")
        place = (value.corner, value.sample, value.conditions)
        if place in places:
            raise DatasheetError(f"row {row.name} has two values at {value.where}")
        places.add(place)

    samples = range(1, row.samples + 1) if row.samples else [None]
    for corner in row.corners:
        for sample in samples:
            found = [place for place in places if place[:2] == (corner, sample)]
            where = corner if sample is None else f"{corner} sample {sample}"
            if not found:
                raise DatasheetError(f"row {row.name} has no value at {where}")
            if len(found) != row.combinations:
                raise DatasheetError(f"row {row.name} has {len(found)} conditions at {where}, "
                                     f"the configuration asks for {row.combinations}")


def read_report(path, configuration):
    """Verdict of every row and the figures that the run recorded."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"there is no report {path}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"report {path} cannot be read: {error}") from None
    try:
        name = report["name"]
        figures = report["figures"]
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise DatasheetError(f"report {path} lacks its name, figures or spec check") from None
    if name != configuration.name:
        raise DatasheetError(f"report {path} is of {name}, not of {configuration.name}")

    verdicts = {}
    for item in items:
        verdict = item.get("status", "")
        if item.get("pending"):
            verdict += " (pending)"
        verdicts[item.get("name")] = verdict
    return verdicts, figures


def netlist_label(folder, configuration):
    """'extracted' or 'schematic', from the netlists that the run simulated.

    The netlist column of values.csv is not used, because a run of kind
    models writes "schematic" there even when the drawn cells are extracted.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the run has no netlists folder {folder}")

    kinds = {}
    for cell in configuration.drawn + configuration.passive:
        extracted = (folder / f"{cell}.spice").is_file()
        schematic = (folder / f"{cell}.schematic.spice").is_file()
        if extracted == schematic:
            state = "both" if extracted else "neither of"
            raise DatasheetError(f"cannot tell how {cell} was simulated, since {folder} holds "
                                 f"{state} {cell}.spice and {cell}.schematic.spice")
        kinds[cell] = "extracted" if extracted else "schematic"

    for cell in configuration.passive:
        if kinds[cell] != "schematic":
            raise DatasheetError(f"{cell} has no layout, but {folder} holds an extraction of it")
    drawn = {kinds[cell] for cell in configuration.drawn}
    if len(drawn) > 1:
        mixed = ", ".join(f"{cell} {kinds[cell]}" for cell in configuration.drawn)
        raise DatasheetError(f"the drawn cells were simulated from mixed netlists ({mixed})")
    return drawn.pop() if drawn else "schematic"


def check_summary(summary, figures):
    row = summary.row
    if not summary.values:
        if not (row.stretch or summary.verdict):
            raise DatasheetError(f"row {row.name} has no values and no verdict, "
                                 f"so the run is older than the configuration")
        if summary.verdict.startswith("pass"):
            raise DatasheetError(f"row {row.name} has no values, but the report says it passed")
        return

    check_coverage(row, summary.values)
    if not (row.stretch or summary.verdict):
        raise DatasheetError(f"the report gives no verdict for row {row.name}")
    worst = summary.worst()
    recorded = figures.get(f"spec.{row.name}")
    if worst is not None and (recorded is None or not math.isclose(worst.value, recorded, rel_tol=1e-6)):
        raise DatasheetError(f"row {row.name} is worst at {worst.where} ({worst.value:g}), "
                             f"but the report's figure is {recorded}")


def load_run(folder, configuration):
    """Summaries of every row of the configuration, and the netlist label."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", configuration)
    verdicts, figures = read_report(folder / "report.json", configuration)
    label = netlist_label(folder / "netlists", configuration)

    summaries = []
    for name, row in configuration.rows.items():
        summary = Summary(row, values.get(name, []), verdicts.get(name, ""))
        check_summary(summary, figures)
        summaries.append(summary)
    return summaries, label


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def formatter(values):
    """Whole numbers as such, others to four significant digits."""
    if all(float(value).is_integer() for value in values):
        return lambda value: "" if value is None else f"{value:.0f}"

    def text(value):
        if value is None:
            return ""
        if value == 0:
            return "0"
        decimals = SIGNIFICANT - 1 - math.floor(math.log10(abs(value)))
        return f"{value:.{min(max(decimals, 0), 12)}f}"
    return text


def limit_text(row, unit=""):
    unit = f" {unit}" if unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def source(row, label):
    if row.no_corners:
        return NO_CORNER_SOURCES[row.bench][0]
    if row.bench == MODEL_BENCH:
        return f"model and {label}"
    return label


def source_phrase(row, label):
    if row.no_corners:
        return NO_CORNER_SOURCES[row.bench][1]
    netlists = "extracted netlists" if label == "extracted" else "schematics"
    if row.bench == MODEL_BENCH:
        return f"from the model and the {netlists}"
    return f"simulated on the {netlists}"


def table(header, lines, caption=""):
    """reStructuredText simple table, in a table directive when captioned."""
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def render(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    body = [rule, render(header), rule] + [render(line) for line in lines] + [rule]
    if not caption:
        return body
    return [f".. table:: {caption}", ""] + ["   " + line for line in body]


def cells_sentence(configuration, label, run):
    drawn = ", ".join(configuration.drawn)
    passive = ", ".join(configuration.passive)
    if not configuration.drawn:
        return f"Every figure below comes from the {run}, with every cell simulated from its schematic."
    netlists = "extracted netlists" if label == "extracted" else "schematics"
    how = f"the drawn cells ({drawn}) simulated from their {netlists}"
    if passive:
        how += f" and {passive} from their schematics"
    return f"Every figure below comes from the {run}, with {how}."


def corners_section(configuration):
    lines = [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typical")]
             for name, corner in configuration.corners.items()]
    header = ["Corner", "Process", "Supply (V)", "Temperature (°C)", "Passives"]
    return ["The corners of the run are listed below.", ""] + table(header, lines)


def summary_line(summary, label, verdict):
    row = summary.row
    if not summary.values:
        return [row.name, "", "", "", row.unit, limit_text(row), "not measured", "", verdict]
    numbers = [value.value for value in summary.values]
    text = formatter(numbers)
    worst = summary.worst()
    where = worst.where if worst else ""
    if row.no_corners:
        where = "no corner"
    return [row.name, text(min(numbers)), text(summary.typical()), text(max(numbers)), row.unit,
            limit_text(row), where, source(row, label), verdict]


def binding_section(summaries, label):
    header = ["Row", "Min", "Typ", "Max", "Unit", "Limit", "Worst at", "Source", "Verdict"]
    lines = [summary_line(summary, label, summary.verdict)
             for summary in summaries if not summary.row.stretch]
    sentence = ("The binding rows are summarised below over the corners and mismatch samples, "
                "with the typical value at tt (the mean of its samples where the row has them) "
                "and the verdict of the run.")
    return [sentence, ""] + table(header, lines)


def stretch_section(summaries, label):
    header = ["Row", "Min", "Typ", "Max", "Unit", "Limit", "Worst at", "Source", "Verdict"]
    lines = [summary_line(summary, label, "printed only")
             for summary in summaries if summary.row.stretch]
    if not lines:
        return []
    sentence = "The stretch rows are summarised in the same way below, and gate nothing."
    return [sentence, ""] + table(header, lines)


def joined(parts):
    if len(parts) < 2:
        return "".join(parts)
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def crossing(values):
    """Conditions that the row's values were taken under ("temp=85 and vdd=1.08")."""
    settings = {}
    for value in values:
        for condition in value.conditions.split():
            name, _, setting = condition.partition("=")
            taken = settings.setdefault(name, [])
            if setting not in taken:
                taken.append(setting)
    return joined([f"{name}={' or '.join(taken)}" for name, taken in settings.items()])


def row_sentence(row, label, how):
    kind = "stretch limit" if row.stretch else "limit"
    return (f"Row {row.name} ({row.figure}, {kind} {limit_text(row, row.unit)}) is given below {how}, "
            f"{source_phrase(row, label)}.")


def corner_section(summary, label):
    row = summary.row
    text = formatter([value.value for value in summary.values])
    unit = f" ({row.unit})" if row.unit else ""
    lines = [[value.where, text(value.value)] for value in summary.values]
    how = "at each corner" if len(row.corners) > 1 else f"at {row.corners[0]}"

    # crossings are named as the where entries below order them, so that the
    # sentence reads like the table rather than like the row's at table
    conditions = crossing(summary.values)
    if len(row.corners) == 1 and conditions:
        how += f" with {conditions}"

    if row.no_corners:
        # signoff files the one run under the row's corner, which no corner bears on
        lines = [["no corner", text(value.value)] for value in summary.values]
        how = f"as one run that no corner bears on ({row.no_corners})"
    return ([row_sentence(row, label, how), ""]
            + table(["Where", "Value" + unit], lines, row.about))


def spread_section(summary, label):
    row = summary.row
    text = formatter([value.value for value in summary.values])
    spread = formatter([0.5])
    unit = f" ({row.unit})" if row.unit else ""
    lines = []
    for corner in row.corners:
        numbers = [value.value for value in summary.values if value.corner == corner]
        lines.append([corner, str(len(numbers)), text(min(numbers)),
                      spread(statistics.fmean(numbers)), text(max(numbers)),
                      spread(statistics.stdev(numbers)) if len(numbers) > 1 else ""])
    how = f"as its spread over {row.samples} fixed-seed mismatch samples at each corner"
    header = ["Corner", "Samples", "Least" + unit, "Mean" + unit, "Greatest" + unit, "Sigma" + unit]
    return [row_sentence(row, label, how), ""] + table(header, lines, row.about)


def render(configuration, summaries, label, run, command):
    sections = [
        [f".. Generated by `{command}` from the {run}. Do not edit."],
        [cells_sentence(configuration, label, run)],
        corners_section(configuration),
        binding_section(summaries, label),
        stretch_section(summaries, label),
    ]
    for summary in summaries:
        if summary.values and summary.row.samples:
            sections.append(spread_section(summary, label))
        elif summary.values:
            sections.append(corner_section(summary, label))
    return "\n\n".join("\n".join(section) for section in sections if section) + "\n"


def generate(config, folder, run, command, root=None):
    configuration = load_configuration(config, root)
    summaries, label = load_run(folder, configuration)
    return render(configuration, summaries, label, run, command)


def run_folder_name(folder):
    """The run folder below the root of the project that made it, so that no
    machine's own path is written into the datasheet."""
    folder = Path(folder).resolve()
    for ancestor in folder.parents:
        if (ancestor / CONFIG).is_file():
            return folder.relative_to(ancestor).as_posix()
    raise DatasheetError(f"the run folder {folder} lies in no project with {CONFIG}")


def main(argv):
    if len(argv) not in (4, 5):
        print(f"usage: python3 -m goslna.datasheet RUN_FOLDER OUTPUT.rst RUN_NAME [CONFIG, default {CONFIG}]",
              file=sys.stderr)
        return 2
    config = argv[4] if len(argv) == 5 else CONFIG
    try:
        command = shlex.join(["python3", "-m", "goslna.datasheet", run_folder_name(argv[1])]
                             + argv[2:])
        text = generate(config, argv[1], argv[3], command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
