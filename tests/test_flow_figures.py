# ----------------------------------------------------------------------
# test_flow_figures.py   flow bench reports read or refused
# ----------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_figures(capsys, slack, route, drc, gate):
    status = flow_figures.main(["flow_figures.py", "figures", str(slack), str(route), str(drc), str(gate)])
    return status, capsys.readouterr()


@pytest.fixture
def reports(tmp_path):
    names = {"slack": "flow_slack_good.rpt", "route": "flow_route_clean.json",
             "drc": "flow_drc_empty.rpt", "gate": "flow_gate_good.log"}
    paths = {}
    for key, name in names.items():
        paths[key] = tmp_path / name
        shutil.copy(CASES / name, paths[key])
    return paths


# ----------------------------------------------------------------------
# Whole reports
# ----------------------------------------------------------------------
def test_good_reports_give_every_figure(capsys, reports):
    status, output = run_figures(capsys, reports["slack"], reports["route"], reports["drc"], reports["gate"])
    assert status == 0
    lines = output.out.splitlines()
    assert "setup_slack_ns = 3.8397" in lines
    assert "hold_slack_ns = 0.1209" in lines
    assert "route_violations = 0" in lines
    assert "gate_cases = 75" in lines
    assert "gate_failures = 0" in lines


@pytest.mark.parametrize("key", ["slack", "route", "drc", "gate"])
def test_deleted_report_fails_and_prints_no_figure(capsys, reports, key):
    reports[key].unlink()
    status, output = run_figures(capsys, reports["slack"], reports["route"], reports["drc"], reports["gate"])
    assert status == 1
    assert output.out == ""
    assert "missing report" in output.err


@pytest.mark.parametrize("key, name", [
    ("slack", "flow_slack_garbled.rpt"),
    ("route", "flow_route_cut.json"),
    ("gate", "flow_gate_cut.log"),
])
def test_garbled_report_fails_and_prints_no_figure(capsys, reports, key, name):
    shutil.copy(CASES / name, reports[key])
    status, output = run_figures(capsys, reports["slack"], reports["route"], reports["drc"], reports["gate"])
    assert status == 1
    assert output.out == ""


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------
def test_slack_of_both_corners():
    values = flow_figures.slacks(case("flow_slack_good.rpt"))
    assert values["setup_slack_fast"] == pytest.approx(4.5322)
    assert values["hold_slack_slow"] == pytest.approx(0.3591)


@pytest.mark.parametrize("name, words", [
    ("flow_slack_garbled.rpt", "unparsed line"),
    ("flow_slack_no_fast.rpt", "lacks setup_slack_fast"),
    ("flow_slack_unconstrained.rpt", "no path behind it"),
])
def test_slack_report_refused(name, words):
    with pytest.raises(FlowError, match=words):
        flow_figures.slacks(case(name))


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
def test_clean_route():
    assert flow_figures.route_violations(case("flow_route_clean.json"), case("flow_drc_empty.rpt")) == 0


def test_violations_left_are_counted():
    assert flow_figures.route_violations(case("flow_route_left.json"), case("flow_drc_two.rpt")) == 2


def test_clean_count_against_a_listed_report_refused():
    with pytest.raises(FlowError, match="lists 2"):
        flow_figures.route_violations(case("flow_route_clean.json"), case("flow_drc_two.rpt"))


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_cut.json"])
def test_route_metrics_refused(name):
    with pytest.raises(FlowError):
        flow_figures.route_violations(case(name), case("flow_drc_empty.rpt"))


# ----------------------------------------------------------------------
# Gate bench log
# ----------------------------------------------------------------------
def test_gate_failures_read():
    assert flow_figures.gate_results(case("flow_gate_failed.log"))["gate_failures"] == 198


@pytest.mark.parametrize("name, words", [
    ("flow_gate_no_cases.log", "no case"),
    ("flow_gate_cut.log", "lacks gate_cases"),
])
def test_gate_log_refused(name, words):
    with pytest.raises(FlowError, match=words):
        flow_figures.gate_results(case(name))


# ----------------------------------------------------------------------
# State register in the netlist
# ----------------------------------------------------------------------
def test_binary_state_register_found():
    flops = flow_figures.register_flops(case("flow_netlist_binary.v"))
    assert flops["state"] == ["\\state[0]$_DFF_PP0_", "\\state[1]$_DFF_PP0_", "\\state[2]$_DFF_PP0_"]
    assert flops["count"] == ["\\count[0]$_DFF_PP0_"]


def test_forcing_include_names_every_flop():
    text = flow_figures.forcing_include(flow_figures.register_flops(case("flow_netlist_binary.v")))
    assert "localparam int GATE_COUNT_BITS = 1;" in text
    assert "force dut.\\state[2]$_DFF_PP0_ .delayed_D = 1'b1;" in text
    assert "release dut.\\count[0]$_DFF_PP0_ .delayed_D;" in text


@pytest.mark.parametrize("name, words", [
    ("flow_netlist_two_bits.v", "2 state bits"),
    ("flow_netlist_set_flop.v", "unexpected form"),
])
def test_state_register_refused(name, words):
    with pytest.raises(FlowError, match=words):
        flow_figures.register_flops(case(name))
