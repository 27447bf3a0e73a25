# ----------------------------------------------------------------------------
# test_conditions.py    Gain at a fixed trim code over the conditions
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from goslna import conditions
from goslna.conditions import ConditionsError

CASES = Path(__file__).parent / "cases"
CASE_LOG = CASES / "conditions_run.log"

# 0.5 dB steps, with one rise of 1 dB (3 to 4) and one fall of 1.25 dB (9 to 10)
STEPS = [0.5, 0.5, 0.5, 1.0, 0.5, 0.5, 0.5, 0.5, 0.5, -1.25, 0.5, 0.5, 0.5, 0.5, 0.5]


def gains_around(nominal):
    gains = [0.0]
    for step in STEPS:
        gains.append(gains[-1] + step)
    return [gain - gains[conditions.NOMINAL_CODE] + nominal for gain in gains]


def log_text(figures):
    """The case log with the named figures replaced; None drops the line."""
    lines = []
    for line in CASE_LOG.read_text().splitlines():
        match = re.match(r"^(\w+) = ", line)
        if match and match.group(1) in figures:
            value = figures[match.group(1)]
            if value is None:
                continue
            line = f"{match.group(1)} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures_for(nominal, **changes):
    figures = {f"code_gain_{code}": f"{gain:.6g}" for code, gain in enumerate(gains_around(nominal))}
    figures["nominal_db"] = f"{nominal:.6g}"
    figures.update(changes)
    return figures


def write_run(root, nominals=None, changes=None, skip=()):
    """A run folder with the nominal gain of each condition, 28 dB and up by default."""
    nominals = nominals or {name: 28.0 + 0.125 * index
                            for index, name in enumerate(conditions.CONDITIONS)}
    changes = changes or {}
    for name in conditions.CONDITIONS:
        if name in skip:
            continue
        folder = root / "spec" / conditions.BENCH / name
        folder.mkdir(parents=True)
        figures = figures_for(nominals[name], **changes.get(name, {}))
        (folder / "run.log").write_text(log_text(figures))
    return root


def result(name, nominal=28.0, gains=None, matched=True):
    condition = conditions.Condition(name, "tt", 1.2, 27.0, "bcs", "bcs" if matched else "wcs")
    gains = gains or gains_around(nominal)
    figures = {"nominal_db": nominal, "flatness_db": 1.0, "s11_max_db": -15.0, "nf_max_db": 4.0}
    return conditions.Result(condition, figures, gains)


def generated(root):
    return conditions.generate(root, "test run")


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def test_case_log_reads_every_figure():
    figures, gains = conditions.parse_log(CASE_LOG.read_text(), "case")
    assert figures["nominal_db"] == pytest.approx(28.3972)
    assert figures["s11_max_db"] == pytest.approx(-16.63)
    assert figures["nf_max_db"] == pytest.approx(4.44504)
    assert len(gains) == 16
    assert gains[0] == pytest.approx(24.2801)
    assert gains[15] == pytest.approx(31.9776)


def test_range_and_largest_step():
    item = result("tt", nominal=28.0)
    assert item.range == pytest.approx(6.25)
    assert item.largest_step == pytest.approx(1.25)

    falling = result("tt", gains=gains_around(28.0)[::-1])
    assert falling.range == pytest.approx(-6.25)
    assert falling.largest_step == pytest.approx(1.25)


@pytest.mark.parametrize("changes, match", [
    ({"nf_max_db": None}, "nf_max_db"),
    ({"flatness_db": None}, "flatness_db"),
    ({"s11_max_db": "-16.6.3"}, "s11_max_db"),
    ({"nominal_db": "nan"}, "nominal_db"),
    ({"code_gain_7": "28.x"}, "code_gain_7"),
    ({"code_gain_7": None}, "code 7"),
    ({"code_gain_0": None, "code_gain_15": None}, "code 0, 15"),
    ({"nominal_db": "29.5"}, "differ"),
])
def test_missing_or_garbled_figure_fails(changes, match):
    with pytest.raises(ConditionsError, match=match):
        conditions.parse_log(log_text(figures_for(28.0, **changes)), "case")


def test_stray_code_or_repeated_figure_fails():
    text = CASE_LOG.read_text()
    with pytest.raises(ConditionsError, match="code_gain_16"):
        conditions.parse_log(text + "code_gain_16 = 32.1\n", "case")
    with pytest.raises(ConditionsError, match="code_gain_x"):
        conditions.parse_log(text + "code_gain_x = 32.1\n", "case")
    with pytest.raises(ConditionsError, match="twice"):
        conditions.parse_log(text + "flatness_db = 1.5\n", "case")


def test_ngspice_error_in_run_fails(tmp_path):
    run = write_run(tmp_path)
    log = run / "spec" / conditions.BENCH / "ss_hot" / "run.log"
    log.write_text(log.read_text() + "Error: no such vector gain\n")
    with pytest.raises(ConditionsError, match="ss_hot.*no such vector"):
        generated(run)


# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------

def test_project_corners_in_table_order():
    found = conditions.load_conditions()
    assert [item.name for item in found] == list(conditions.CONDITIONS)
    by_name = {item.name: item for item in found}
    assert (by_name["tt"].res, by_name["tt"].cap) == ("typical", "typical")
    assert by_name["tt_1v08"].vdd == pytest.approx(1.08)
    assert by_name["ss_cold"].temp == pytest.approx(-20)
    assert (by_name["ss_mixed"].res, by_name["ss_mixed"].cap) == ("bcs", "wcs")
    assert [item.name for item in found if item.matched] == list(conditions.CONDITIONS[:9])


CORNER = '[[corner]]\nname = "{}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n{}\n'


def write_corners(root, names, extra="", include='include = ["corners.toml"]'):
    (root / "lna.toml").write_text(include + "\n")
    (root / "corners.toml").write_text(
        "".join(CORNER.format(name, extra if name == "ff_hot" else "") for name in names))


def test_corners_are_followed_through_includes(tmp_path):
    write_corners(tmp_path, conditions.CONDITIONS, 'res = "bcs"\ncap = "wcs"')
    found = conditions.load_conditions("lna.toml", tmp_path)
    assert [(item.res, item.cap) for item in found if item.name == "ff_hot"] == [("bcs", "wcs")]


@pytest.mark.parametrize("names, extra, include, match", [
    (conditions.CONDITIONS[:-1], "", 'include = ["corners.toml"]', "ff_mixed"),
    (conditions.CONDITIONS, 'res = "typ"', 'include = ["corners.toml"]', "ff_hot"),
    (conditions.CONDITIONS, "", 'include = ["absent.toml"]', "absent.toml"),
    (conditions.CONDITIONS + ("tt",), "", 'include = ["corners.toml"]', "twice"),
])
def test_bad_corner_files_fail(tmp_path, names, extra, include, match):
    write_corners(tmp_path, names, extra, include)
    with pytest.raises(ConditionsError, match=match):
        conditions.load_conditions("lna.toml", tmp_path)


# ----------------------------------------------------------------------------
# Section
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [("tt", "ff_wcs"), ("ff_wcs", "tt")])
def test_least_and_greatest_in_either_order(low, high):
    results = [result(name, nominal=28.0) for name in conditions.CONDITIONS[:9]]
    for item in results:
        item.figures["nominal_db"] = {low: 26.75, high: 29.5}.get(item.condition.name, 28.0)
    width, least, greatest = conditions.spread(results)
    assert width == pytest.approx(2.75)
    assert (least.condition.name, greatest.condition.name) == (low, high)


def test_table_and_spread_of_known_run(tmp_path):
    nominals = {name: 28.0 for name in conditions.CONDITIONS}
    nominals.update(ss_cold=27.25, ff_cold=28.75, ss_mixed=26.5, ff_mixed=29.25)
    text = generated(write_run(tmp_path, nominals))

    assert text.startswith(".. Generated by make conditions (goslna/conditions.py) from test run.")
    assert "come from test run, with the trim held at code 6" in text
    lines = text.splitlines()
    tt = next(line for line in lines if line.startswith("tt "))
    assert tt.split() == ["tt", "tt", "1.2", "27", "typical", "typical", "28.00", "24.50",
                          "30.75", "6.25", "1.25", "1.94", "-16.63", "4.45"]
    rows = [line.split()[0] for line in lines
            if line.split() and line.split()[0] in conditions.CONDITIONS]
    assert rows == list(conditions.CONDITIONS)
    ss_mixed = next(line for line in lines if line.startswith("ss_mixed "))
    assert ss_mixed.split()[4:7] == ["bcs", "wcs", "26.50"]

    assert ("Over the nine conditions whose rppd and cap_cmim share a corner, the gain at code 6 "
            "spans 1.50 dB, from 27.25 dB at ss_cold to 28.75 dB at ff_cold.") in text
    assert "Over all eleven it spans 2.75 dB, from 26.50 dB at ss_mixed to 29.25 dB at ff_mixed." in text


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_reach_names_least_and_greatest(order):
    names = ["tt", "ss_cold", "ff_cold"]
    if order == "reversed":
        names.reverse()
    results = [result(name, nominal=28.5) for name in names]
    by_name = {item.condition.name: item for item in results}
    by_name["ss_cold"].code_gains[13] = 28.75
    by_name["ss_cold"].code_gains[2] = 24.0
    by_name["ff_cold"].code_gains[2] = 27.5
    text = conditions.reach_sentence(results)
    assert "least gain at code 13 is 28.75 dB (ss_cold)" in text
    assert "greatest at code 2 is 27.50 dB (ff_cold)" in text
    assert "within codes 2 to 13 at every condition" in text


def test_reach_names_conditions_out_of_reach():
    results = [result("tt", nominal=28.5), result("ss_cold", nominal=28.5),
               result("ff_cold", nominal=28.5)]
    results[1].code_gains[13] = 28.25
    results[2].code_gains[2] = 28.75
    text = conditions.reach_sentence(results)
    assert "least gain at code 13 is 28.25 dB (ss_cold)" in text
    assert "greatest at code 2 is 28.75 dB (ff_cold)" in text
    assert "outside codes 2 to 13 at ss_cold, ff_cold." in text


def test_missing_condition_or_figure_in_run_fails(tmp_path):
    with pytest.raises(ConditionsError, match="ss_bcs"):
        generated(write_run(tmp_path / "a", skip=("ss_bcs",)))
    with pytest.raises(ConditionsError, match="ff_hot.*s11_max_db"):
        generated(write_run(tmp_path / "b", changes={"ff_hot": {"s11_max_db": None}}))
    with pytest.raises(ConditionsError, match="tt_1v32.*code 11"):
        generated(write_run(tmp_path / "c", changes={"tt_1v32": {"code_gain_11": None}}))
    with pytest.raises(ConditionsError, match="no run folder"):
        generated(tmp_path / "absent")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_the_section(tmp_path):
    output = tmp_path / "conditions.rst"
    assert conditions.main(["conditions", str(write_run(tmp_path / "run")), str(output), "test run"]) == 0
    assert output.read_text() == generated(tmp_path / "run")


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "conditions.rst"
    run = write_run(tmp_path / "run", changes={"ss_hot": {"flatness_db": "1..2"}})
    assert conditions.main(["conditions", str(run), str(output), "test run"]) == 1
    assert capsys.readouterr().err.startswith("conditions: ")
    assert not output.exists()
    assert conditions.main(["conditions", str(run), str(output)]) == 2
