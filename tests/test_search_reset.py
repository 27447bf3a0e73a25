# ----------------------------------------------------------------------------
# test_search_reset.py    Icarus reset test of the trim search
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from goslna import search_reset

CASES = Path(__file__).parent / "cases"


def rtl_copy(folder, old, new):
    text = search_reset.RTL.read_text()
    assert old in text
    path = Path(folder) / "lna_trim_search.sv"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_recorded_report_is_read():
    text = (CASES / "search_reset_pass.log").read_text()
    report = search_reset.parse_report(text)
    assert report == {"checked_edges": 275, "unknown_outputs": 0,
                      "value_checks": 15, "value_failures": 0}
    search_reset.judge(report, text)


def test_wrong_code_fails():
    text = (CASES / "search_reset_wrong_code.log").read_text()
    report = search_reset.parse_report(text)
    assert report["value_failures"] == 5
    with pytest.raises(search_reset.ResetTestError, match="trim 1111"):
        search_reset.judge(report, text)


@pytest.mark.parametrize("drop", search_reset.REPORT_NAMES)
def test_missing_line_fails(drop):
    text = (CASES / "search_reset_pass.log").read_text()
    kept = "\n".join(line for line in text.splitlines() if f" {drop} " not in line)
    with pytest.raises(search_reset.ResetTestError, match=drop):
        search_reset.parse_report(kept)


@pytest.mark.parametrize("line", ["search_reset unknown_outputs = x",
                                  "search_reset unknown_outputs = -1",
                                  "search_reset unknown_outputs = 2.5",
                                  "search_reset unknown_outputs = ",
                                  "search_reset unknown_outputs = 0",
                                  "search_reset unknown_output = 0"])
def test_garbled_or_repeated_line_fails(line):
    text = (CASES / "search_reset_pass.log").read_text() + line + "\n"
    with pytest.raises(search_reset.ResetTestError):
        search_reset.parse_report(text)


def test_empty_output_fails():
    with pytest.raises(search_reset.ResetTestError, match="reported no"):
        search_reset.parse_report("")


def test_fewer_edges_fail():
    report = {"checked_edges": search_reset.EXPECTED_EDGES - 1, "unknown_outputs": 0,
              "value_checks": search_reset.EXPECTED_CHECKS, "value_failures": 0}
    with pytest.raises(search_reset.ResetTestError, match="clk edges"):
        search_reset.judge(report, "")


def test_fewer_value_checks_fail():
    report = {"checked_edges": search_reset.EXPECTED_EDGES, "unknown_outputs": 0,
              "value_checks": search_reset.EXPECTED_CHECKS - 1, "value_failures": 0}
    with pytest.raises(search_reset.ResetTestError, match="value checks"):
        search_reset.judge(report, "")


# ----------------------------------------------------------------------------
# Runs of the testbench
# ----------------------------------------------------------------------------

def test_product_rtl_passes(tmp_path):
    report, text = search_reset.run(tmp_path)
    assert report["unknown_outputs"] == 0
    assert report["checked_edges"] == search_reset.EXPECTED_EDGES
    search_reset.judge(report, text)


def test_undriven_output_is_counted(tmp_path):
    rtl = rtl_copy(tmp_path, "assign trim = code;", "")
    report, text = search_reset.run(tmp_path, rtl=rtl)
    assert report["unknown_outputs"] >= report["checked_edges"]
    with pytest.raises(search_reset.ResetTestError):
        search_reset.judge(report, text)


def test_output_unknown_after_reset_is_counted(tmp_path):
    rtl = rtl_copy(tmp_path, "pinned_high <= 1'b0;\n        end else begin",
                   "pinned_high <= 1'bx;\n        end else begin")
    report, _ = search_reset.run(tmp_path, rtl=rtl)
    assert report["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "endmodule", "")
    with pytest.raises(search_reset.ResetTestError, match="iverilog exited"):
        search_reset.run(tmp_path, rtl=rtl)


def test_missing_source_fails(tmp_path):
    with pytest.raises(search_reset.ResetTestError, match="missing source"):
        search_reset.run(tmp_path, rtl=tmp_path / "absent.sv")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(search_reset.ResetTestError, match="iverilog is not on the PATH"):
        search_reset.run(tmp_path)


def test_bench_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert search_reset.main(["search_reset"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
