# ----------------------------------------------------------------------------
# test_spice.py    Reading ngspice output
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from goslna import spice

CASES = Path(__file__).parent / "cases"


def test_figures_are_read():
    text = (CASES / "ngspice_figures.log").read_text()
    figures = spice.parse_figures(text, ["gain_min_db", "gain_7g9_db"])
    assert figures == {"gain_min_db": pytest.approx(26.123456), "gain_7g9_db": 28.75}


def test_missing_figure_fails():
    text = (CASES / "ngspice_figures.log").read_text()
    with pytest.raises(spice.SpiceError, match="nf_max_db"):
        spice.parse_figures(text, ["gain_min_db", "nf_max_db"])


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1.2.3"])
def test_garbled_value_fails(value):
    with pytest.raises(spice.SpiceError):
        spice.parse_figures(f"gain_min_db = {value}\n", ["gain_min_db"])


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_figures("s11_max_db = -9\ns11_max_db = -7\n", ["s11_max_db"])


def test_aborted_run_fails():
    with pytest.raises(spice.SpiceError, match="(?i)timestep too small|singular"):
        spice.check_output((CASES / "ngspice_timestep.log").read_text())


def test_recovered_singular_point_needs_consent():
    text = (CASES / "ngspice_singular_recovered.log").read_text()
    with pytest.raises(spice.SpiceError, match="singular"):
        spice.check_output(text)
    assert spice.check_output(text, allow_recovered=True) is True


def test_singular_point_without_recovery_fails():
    text = "Warning: singular matrix:  check node lgnd#branch\nInitial Transient Solution\n"
    with pytest.raises(spice.SpiceError, match="singular"):
        spice.check_output(text, allow_recovered=True)


def test_recovery_does_not_excuse_a_later_stop():
    text = (CASES / "ngspice_timestep.log").read_text() + "Note: Dynamic gmin stepping completed\n"
    with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
        spice.check_output(text, allow_recovered=True)


def test_clean_run_is_not_recovered():
    assert spice.check_output("Initial Transient Solution\n", allow_recovered=True) is False


def test_error_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_output("Error: unknown subckt: xdut lna\n")


def test_command_bench_needs_its_environment():
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.Corner({})


def test_bench_deck_missing_fails():
    with pytest.raises(spice.SpiceError, match="missing bench deck"):
        spice.bench_body("no_such_bench", {})


def test_bench_includes_become_absolute():
    _, body = spice.bench_body("gain", {"code": 5})
    assert body[0] == ".param code=5"
    includes = [line for line in body if line.lower().startswith(".include")]
    assert includes and all(str(spice.BENCHES) in line for line in includes)


def test_spiceinit_loads_the_project_model(tmp_path):
    model = tmp_path / "lna.osdi"
    model.write_bytes(b"\0")
    spice.write_spiceinit(tmp_path, [model])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[-1] == f"osdi {model.resolve()}"
    with pytest.raises(spice.SpiceError, match="missing OSDI"):
        spice.write_spiceinit(tmp_path, [tmp_path / "absent.osdi"])
