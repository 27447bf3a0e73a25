# ----------------------------------------------------------------------------
# test_flow.py    Reading the OpenROAD flow's and OpenSTA's reports
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from goslna import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    paths = re.split(r"(?m)^(?=Startpoint:)", text)
    return "".join(reversed([path for path in paths if path.strip()]))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# The tight reports come from the routed trim search with the clock cut to
# 3 ns and 0.5 ns of hold uncertainty, at the fast corner.

def test_setup_slack_of_the_routed_design():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "max", "setup") == pytest.approx(4.2997)


def test_hold_slack_of_the_routed_design():
    assert flow.worst_slack(case("flow_hold_fast.rpt"), "min", "hold") == pytest.approx(0.1241)


def test_violated_setup_reads_negative():
    assert flow.worst_slack(case("flow_setup_tight.rpt"), "max", "setup") == pytest.approx(-0.7505)


@pytest.mark.parametrize("name, path_type, worst", [
    ("flow_setup_slow.rpt", "max", 4.2997),
    ("flow_setup_tight.rpt", "max", -0.7505),
    ("flow_hold_tight.rpt", "min", -0.3259),
])
def test_worst_slack_in_either_order(name, path_type, worst):
    text = case(name)
    assert flow.worst_slack(text, path_type, name) == pytest.approx(worst)
    assert flow.worst_slack(reversed_paths(text), path_type, name) == pytest.approx(worst)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="type min"):
        flow.worst_slack(case("flow_hold_fast.rpt"), "max", "setup")


def test_sign_against_verdict_fails():
    text = case("flow_setup_tight.rpt").replace("-0.7505   slack (VIOLATED)", "0.7505   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.worst_slack(text, "max", "setup")


def test_no_paths_fails():
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack("No paths found.\n", "max", "setup")


@pytest.mark.parametrize("bad", ["4.29.97", "nan", "inf", "****"])
def test_garbled_slack_fails(bad):
    text = case("flow_setup_slow.rpt").replace("4.2997   slack", f"{bad}   slack")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max", "setup")


def test_truncated_report_fails():
    text = case("flow_setup_slow.rpt")
    cut = text[:text.rindex("slack (MET)") - 20]
    with pytest.raises(flow.FlowError, match="2 slacks for 3 paths"):
        flow.worst_slack(cut, "max", "setup")


# ----------------------------------------------------------------------------
# Routing and antennas
# ----------------------------------------------------------------------------

# The antenna case is check_antennas on the routed trim search with the
# cumulative metal ratio cut from 200 to 30 in a copy of the kit's tech LEF.

def test_clean_route():
    log = case("flow_route_clean.log")
    assert flow.drc_violations("", log) == 0
    assert flow.antenna_violations("", log) == 0


def test_route_violation_counted():
    assert flow.drc_violations(case("flow_drc_iter5.rpt"), case("flow_route_iter5.log")) == 1


def test_antenna_nets_counted():
    assert flow.antenna_violations(case("flow_antennas_3nets.rpt"), case("flow_antennas_3nets.log")) == 3


def test_drc_report_against_clean_log_fails():
    with pytest.raises(flow.FlowError, match="lists 1 violations, its log 0"):
        flow.drc_violations(case("flow_drc_iter5.rpt"), case("flow_route_clean.log"))


def test_empty_antenna_report_against_its_log_fails():
    with pytest.raises(flow.FlowError, match="lists 0 nets, its log 3"):
        flow.antenna_violations("", case("flow_antennas_3nets.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.drc_violations("Metal Spacing at 108.56 37.48\n", case("flow_route_clean.log"))


def test_garbled_antenna_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.antenna_violations("Warning: no antenna rules\n" + case("flow_antennas_3nets.rpt"),
                                case("flow_antennas_3nets.log"))


def test_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="no line"):
        flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no line"):
        flow.antenna_violations("", case("flow_route_iter5.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# OpenSTA's set-up
# ----------------------------------------------------------------------------

CONNECTED = {"clkbuf_0_clk/X", "_101_/Y"}


def test_annotated_parasitics():
    assert flow.check_annotation(case("flow_annotation.rpt"), CONNECTED, "sta") == 0


def test_driver_connected_to_nothing_is_counted():
    text = case("flow_annotation_clkload.rpt")
    assert flow.check_annotation(text, CONNECTED, "sta") == 1


def test_unannotated_connected_driver_fails():
    text = case("flow_annotation_clkload.rpt")
    with pytest.raises(flow.FlowError, match="clkload0/Y"):
        flow.check_annotation(text, CONNECTED | {"clkload0/Y"}, "sta")


def test_unannotated_count_without_its_list_fails():
    text = case("flow_annotation.rpt").replace("Found 0 unannotated", "Found 2 unannotated")
    with pytest.raises(flow.FlowError, match="2 unannotated drivers, but 0 listed"):
        flow.check_annotation(text, CONNECTED, "sta")


def test_partially_unannotated_driver_fails():
    text = case("flow_annotation.rpt").replace("Found 0 partially unannotated drivers.",
                                               "Found 1 partially unannotated drivers.\n _101_/Y")
    with pytest.raises(flow.FlowError, match="1 partially unannotated"):
        flow.check_annotation(text, set(), "sta")


def test_missing_annotation_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.check_annotation("", CONNECTED, "sta")


def test_connected_pins_are_read():
    assert flow.connected_pins("connected a/Y\nconnected b/X\n", "pins") == {"a/Y", "b/X"}
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.connected_pins("connected a/Y\nwhat\n", "pins")
    with pytest.raises(flow.FlowError, match="no connected"):
        flow.connected_pins("", "pins")


def test_unconstrained_endpoint_fails():
    flow.check_setup("", "sta")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.check_setup(case("flow_check_unconstrained.rpt"), "sta")


# ----------------------------------------------------------------------------
# Flow location
# ----------------------------------------------------------------------------

def test_flow_home_default(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setattr(flow, "DEFAULT_FLOW_HOME", str(tmp_path))
    assert flow.flow_home({}) == tmp_path
    assert flow.flow_home({"FLOW_HOME": ""}) == tmp_path


def test_missing_flow_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="Makefile is missing"):
        flow.flow_home({"FLOW_HOME": str(tmp_path / "nowhere")})


def test_bench_without_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["flow"]) == 1
    assert "Makefile is missing" in capsys.readouterr().err


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["flow"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
