# ----------------------------------------------------------------------------
# test_datasheet.py    Datasheet tables from a sign-off run
# ----------------------------------------------------------------------------

import json
import statistics
from pathlib import Path

import pytest

from goslna import datasheet
from goslna.datasheet import DatasheetError

CASES = Path(__file__).parent / "fixtures"
ROOT = Path(__file__).parent.parent
CONFIG = CASES / "datasheet_lna.toml"
RUN_NAME = "CI run of 2026-12-22, commit 4a5a0f1"
DRAWN = ["lna_stage1", "lna_stage2", "lna_switch", "lna_trim_dac"]
PASSIVE = ["lna_match", "lna_load1", "lna_load2"]


def case_lines():
    return (CASES / "datasheet_values.csv").read_text().splitlines()


def case_report():
    return json.loads((CASES / "datasheet_report.json").read_text())


def replace_values(lines, row, values):
    """Lines with the values of one row replaced, by where entry."""
    result = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == row and fields[1] in values:
            fields[2] = repr(values[fields[1]])
        result.append(",".join(fields))
    return result


def reorder(lines, order):
    return lines if order == "as written" else [lines[0]] + lines[:0:-1]


def write_run(folder, lines=None, report="case", extracted=DRAWN, schematic=PASSIVE):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(case_lines() if lines is None else lines) + "\n")
    if report == "case":
        report = case_report()
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    (folder / "netlists").mkdir()
    for cell in extracted:
        (folder / "netlists" / f"{cell}.spice").write_text("")
    for cell in schematic:
        (folder / "netlists" / f"{cell}.schematic.spice").write_text("")
    return folder


def configuration():
    return datasheet.load_configuration(CONFIG, ROOT)


def summaries(folder):
    result, label = datasheet.load_run(folder, configuration())
    return {summary.row.name: summary for summary in result}, label


def line_of(folder, row):
    found, label = summaries(folder)
    summary = found[row]
    return dict(zip(["row", "min", "typ", "max", "unit", "limit", "worst", "source", "verdict"],
                    datasheet.summary_line(summary, label, summary.verdict)))


# ----------------------------------------------------------------------------
# Known values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_lowest_is_worst_under_a_minimum(tmp_path, order):
    values = {"tt": 27.5, "ss_hot": 26.0, "ss_cold": 25.0, "ff_cold": 28.0}
    report = case_report()
    report["figures"]["spec.gain"] = 25.0
    lines = reorder(replace_values(case_lines(), "gain", values), order)
    line = line_of(write_run(tmp_path, lines, report), "gain")
    assert (line["min"], line["typ"], line["max"]) == ("25.00", "27.50", "28.00")
    assert line["worst"] == "ss_cold"
    assert line["limit"] == "at least 24"
    assert line["source"] == "extracted"
    assert line["verdict"] == "pass"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_highest_is_worst_under_a_maximum(tmp_path, order):
    values = {"tt": 4.5, "ss_hot": 6.5, "ss_cold": 4.0, "ff_cold": 5.0}
    report = case_report()
    report["figures"]["spec.noise"] = 6.5
    lines = reorder(replace_values(case_lines(), "noise", values), order)
    line = line_of(write_run(tmp_path, lines, report), "noise")
    assert (line["min"], line["typ"], line["max"]) == ("4.000", "4.500", "6.500")
    assert line["worst"] == "ss_hot"


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("sign", [1, -1])
def test_nearest_limit_is_worst_between_two(tmp_path, order, sign):
    # ss_cold sample 7 (0.3172) and sample 2 (-0.3105) are the extremes, so
    # turning the sign over moves the worst to the other limit
    lines = case_lines()
    trim = {line.split(",")[1]: float(line.split(",")[2]) for line in lines if line.startswith("trim,")}
    lines = reorder(replace_values(lines, "trim", {where: sign * value for where, value in trim.items()}), order)
    report = case_report()
    report["figures"]["spec.trim"] = sign * 0.317193
    folder = write_run(tmp_path, lines, report)
    line = line_of(folder, "trim")
    assert line["worst"] == "ss_cold sample 7"
    assert (line["min"], line["max"]) == (("-0.3105", "0.3172") if sign == 1 else ("-0.3172", "0.3105"))

    summary = summaries(folder)[0]["trim"]
    tt_samples = [sign * value for where, value in trim.items() if where.startswith("tt ")]
    assert len(tt_samples) == 8
    assert summary.typical() == pytest.approx(statistics.fmean(tt_samples))
    assert summary.worst().value == pytest.approx(sign * 0.317193)


def test_row_at_one_corner(tmp_path):
    line = line_of(write_run(tmp_path), "power")
    assert (line["min"], line["typ"], line["max"]) == ("306.7", "306.7", "306.7")
    assert line["worst"] == "tt"


def test_crossing_has_no_typical(tmp_path):
    line = line_of(write_run(tmp_path), "trim_margin_ff_hot")
    assert (line["min"], line["typ"], line["max"]) == ("11", "", "11")
    assert line["worst"] == "ff_cold temp=85 vdd=1.08"
    assert line["limit"] == "1 to 14"


def test_row_that_no_corner_bears_on(tmp_path):
    folder = write_run(tmp_path)
    line = line_of(folder, "search_reset")
    assert (line["min"], line["max"], line["worst"], line["source"]) == ("0", "0", "no corner", "RTL")
    found, label = datasheet.load_run(folder, configuration())
    text = datasheet.render(configuration(), found, label, RUN_NAME, "command")
    part = text[text.index("Row search_reset"):]
    assert part.startswith("Row search_reset (search_reset.unknown_outputs, limit at most 0) is given "
                           "below as one run that no corner bears on (the Icarus test of the RTL alone "
                           "simulates no device, so no corner bears on it), from the RTL alone in Icarus.")
    assert "   no corner  0" in part and "   tt " not in part.split("\n\n")[1]


def test_row_on_the_netlists_keeps_its_corner_and_source(tmp_path):
    line = line_of(write_run(tmp_path), "gain")
    assert (line["worst"], line["source"]) == ("ss_cold", "extracted")


def test_bench_of_no_corner_that_is_not_known_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
                      '[[bench]]\nname = "other"\ncommand = "true"\nno_corners = "none bears"\n')
    with pytest.raises(DatasheetError, match="bench other simulates no corner"):
        datasheet.load_configuration(config, tmp_path)


def test_row_not_measured_keeps_its_verdict(tmp_path):
    line = line_of(write_run(tmp_path), "model")
    assert line["worst"] == "not measured"
    assert line["verdict"] == "fail (pending)"


def sentence_of(folder, row):
    found, label = datasheet.load_run(folder, configuration())
    text = datasheet.render(configuration(), found, label, RUN_NAME, "command")
    return text[text.index(f"Row {row} ("):].split("\n")[0]


def test_crossing_names_its_conditions(tmp_path):
    assert sentence_of(write_run(tmp_path), "trim_margin_ff_hot") == (
        "Row trim_margin_ff_hot (trim.picked_code, limit 1 to 14) is given below at ff_cold "
        "with temp=85 and vdd=1.08, simulated on the extracted netlists.")


@pytest.mark.parametrize("wheres, how", [
    (["ss_hot cap_carea=1.35e-15 cap_cpara=0.9 rsh_rppd=234"],
     "at ss_hot with cap_carea=1.35e-15, cap_cpara=0.9 and rsh_rppd=234"),
    (["tt temp=-40 vdd=1.08", "tt temp=125 vdd=1.08"],
     "at tt with temp=-40 or 125 and vdd=1.08"),
])
def test_crossing_sentence_follows_the_where_entries(wheres, how):
    row = datasheet.Row(name="crossing", figure="trim.picked_code", unit="", about="",
                        minimum=1, maximum=14, corners=[wheres[0].split()[0]], samples=0,
                        combinations=len(wheres), stretch=False)
    values = [datasheet.Value(where, *datasheet.parse_where(where), 7.0) for where in wheres]
    section = datasheet.corner_section(datasheet.Summary(row, values), "schematic")
    assert section[0] == (f"Row crossing (trim.picked_code, limit 1 to 14) is given below {how}, "
                          "simulated on the schematics.")


@pytest.mark.parametrize("row, how", [("power", "at tt"), ("gain", "at each corner")])
def test_row_without_conditions_keeps_its_sentence(tmp_path, row, how):
    sentence = sentence_of(write_run(tmp_path), row)
    assert f"is given below {how}, simulated on the extracted netlists." in sentence


def test_spread_over_samples(tmp_path):
    found, label = datasheet.load_run(write_run(tmp_path), configuration())
    text = datasheet.render(configuration(), found, label, RUN_NAME, "command")
    spread = text[text.index("Row untrimmed"):]
    assert "tt       8        27.81       28.63      29.09" in spread
    assert "ff_cold  8        27.26" in spread


# ----------------------------------------------------------------------------
# Netlists of the run
# ----------------------------------------------------------------------------

def test_schematic_run_is_labelled_so(tmp_path):
    folder = write_run(tmp_path, extracted=[], schematic=DRAWN + PASSIVE)
    assert summaries(folder)[1] == "schematic"


def test_drawn_cell_with_no_netlist_fails(tmp_path):
    folder = write_run(tmp_path, extracted=DRAWN[1:])
    with pytest.raises(DatasheetError, match="cannot tell how lna_stage1"):
        summaries(folder)


def test_drawn_cell_with_both_netlists_fails(tmp_path):
    folder = write_run(tmp_path, schematic=PASSIVE + ["lna_switch"])
    with pytest.raises(DatasheetError, match="cannot tell how lna_switch"):
        summaries(folder)


def test_mixed_drawn_cells_fail(tmp_path):
    folder = write_run(tmp_path, extracted=DRAWN[:2], schematic=PASSIVE + DRAWN[2:])
    with pytest.raises(DatasheetError, match="mixed netlists"):
        summaries(folder)


def test_missing_netlists_folder_fails(tmp_path):
    folder = write_run(tmp_path, extracted=[], schematic=[])
    (folder / "netlists").rmdir()
    with pytest.raises(DatasheetError, match="no netlists folder"):
        summaries(folder)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column", datasheet.COLUMNS)
def test_missing_column_fails(tmp_path, column):
    index = datasheet.COLUMNS.index(column)
    lines = []
    for line in case_lines():
        fields = line.split(",")
        lines.append(",".join(fields[:index] + fields[index + 1:]))
    with pytest.raises(DatasheetError, match=f"lacks the column {column}"):
        summaries(write_run(tmp_path, lines))


def test_unknown_row_fails(tmp_path):
    lines = case_lines() + ["gain_typical,tt,27.6,dB,schematic"]
    with pytest.raises(DatasheetError, match="row gain_typical is not in the configuration"):
        summaries(write_run(tmp_path, lines))


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "27.3 dB"])
def test_value_not_a_number_fails(tmp_path, text):
    lines = [line.replace("gain,ss_hot,27.3564", f"gain,ss_hot,{text}") for line in case_lines()]
    with pytest.raises(DatasheetError, match=f"line 3: value '{text}' of row gain is not a number"):
        summaries(write_run(tmp_path, lines))


def test_line_with_a_field_too_many_fails(tmp_path):
    lines = [line.replace("gain,ss_hot,27.3564", "gain,ss_hot,27,3564") for line in case_lines()]
    with pytest.raises(DatasheetError, match="line 3 does not have 5 fields"):
        summaries(write_run(tmp_path, lines))


def test_wrong_unit_fails(tmp_path):
    lines = [line.replace("power,tt,306.684,uW", "power,tt,0.306684,mW") for line in case_lines()]
    with pytest.raises(DatasheetError, match="row power is in 'mW'"):
        summaries(write_run(tmp_path, lines))


@pytest.mark.parametrize("dropped, message", [
    ("gain,ff_cold,", "row gain has no value at ff_cold"),
    ("trim,ss_hot sample 3,", "row trim has no value at ss_hot sample 3"),
    ("trim_margin_ff_hot,", "row trim_margin_ff_hot has no values, but the report says it passed"),
])
def test_missing_corner_fails(tmp_path, dropped, message):
    lines = [line for line in case_lines() if not line.startswith(dropped)]
    with pytest.raises(DatasheetError, match=message):
        summaries(write_run(tmp_path, lines))


def test_value_outside_the_row_corners_fails(tmp_path):
    lines = case_lines() + ["power,ss_hot,290.1,uW,schematic"]
    with pytest.raises(DatasheetError, match="outside its corners"):
        summaries(write_run(tmp_path, lines))


def test_repeated_value_fails(tmp_path):
    lines = case_lines() + ["gain,tt,27.6552,dB,schematic"]
    with pytest.raises(DatasheetError, match="two values at tt"):
        summaries(write_run(tmp_path, lines))


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="there is no report"):
        summaries(write_run(tmp_path, report=None))


def test_garbled_report_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "report.json").write_text('{"name": "lna", "figures": {')
    with pytest.raises(DatasheetError, match="cannot be read"):
        summaries(folder)


def test_report_without_spec_check_fails(tmp_path):
    report = case_report()
    del report["checks"]["spec"]
    with pytest.raises(DatasheetError, match="lacks its name, figures or spec check"):
        summaries(write_run(tmp_path, report=report))


def test_report_of_another_configuration_fails(tmp_path):
    report = case_report()
    report["name"] = "lna_trim_dac"
    with pytest.raises(DatasheetError, match="is of lna_trim_dac"):
        summaries(write_run(tmp_path, report=report))


def test_report_figure_that_disagrees_fails(tmp_path):
    report = case_report()
    report["figures"]["spec.gain"] = 27.3549
    with pytest.raises(DatasheetError, match="row gain is worst at ss_cold"):
        summaries(write_run(tmp_path, report=report))


def test_row_without_values_that_passed_fails(tmp_path):
    report = case_report()
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "model":
            item["status"] = "pass"
            del item["pending"]
    with pytest.raises(DatasheetError, match="row model has no values, but the report says it passed"):
        summaries(write_run(tmp_path, report=report))


def test_run_older_than_the_configuration_fails(tmp_path):
    report = case_report()
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "model"]
    with pytest.raises(DatasheetError, match="row model has no values and no verdict"):
        summaries(write_run(tmp_path, report=report))


def test_missing_configuration_fails():
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.load_configuration(CASES / "datasheet_none.toml", ROOT)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_main(folder, output, monkeypatch):
    monkeypatch.chdir(ROOT)
    return datasheet.main(["datasheet", str(folder), str(output), RUN_NAME, str(CONFIG.relative_to(ROOT))])


def clone_run(tmp_path, **options):
    """A run folder inside a clone of the project, as CI leaves it."""
    clone = tmp_path / "clone"
    (clone / "signoff").mkdir(parents=True)
    (clone / datasheet.CONFIG).write_text("")
    return write_run(clone / "build" / "signoff" / "lna", **options)


def test_output_names_command_and_run(tmp_path, monkeypatch):
    output = tmp_path / "electrical.rst"
    assert run_main(clone_run(tmp_path), output, monkeypatch) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith(".. Generated by `python3 -m goslna.datasheet build/signoff/lna ")
    assert str(tmp_path / "clone") not in lines[0]
    assert lines[0].endswith(f"from the {RUN_NAME}. Do not edit.")
    assert "tests/fixtures/datasheet_lna.toml" in lines[0]
    assert lines[2] == (f"Every figure below comes from the {RUN_NAME}, with the drawn cells "
                        "(lna_stage1, lna_stage2, lna_switch, lna_trim_dac) simulated from their "
                        "extracted netlists and lna_match, lna_load1, lna_load2 from their schematics.")


def test_every_table_has_one_sentence(tmp_path, monkeypatch):
    output = tmp_path / "electrical.rst"
    assert run_main(clone_run(tmp_path), output, monkeypatch) == 0
    paragraphs = output.read_text().split("\n\n")
    tables = 0
    for index, paragraph in enumerate(paragraphs):
        if paragraph.startswith(("=", ".. table::")):
            tables += 1
            sentence = paragraphs[index - 1]
            assert sentence.endswith(".") and sentence.count(". ") == 0 and "\n" not in sentence
    assert tables == 10


def test_failed_run_writes_nothing(tmp_path, monkeypatch, capsys):
    output = tmp_path / "electrical.rst"
    assert run_main(clone_run(tmp_path, report=None), output, monkeypatch) == 1
    assert not output.exists()
    assert "datasheet: there is no report" in capsys.readouterr().err


def test_run_outside_a_project_fails(tmp_path, monkeypatch, capsys):
    output = tmp_path / "electrical.rst"
    assert run_main(write_run(tmp_path / "run"), output, monkeypatch) == 1
    assert not output.exists()
    assert "lies in no project" in capsys.readouterr().err

