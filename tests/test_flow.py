import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration():
    assert run_flow.route_violations(case("flow_route_clean.log"), "") == 0
    assert run_flow.route_violations(case("flow_route_left.log")) == 3


def test_route_count_must_match_the_drc_report():
    assert run_flow.route_violations(case("flow_route_left.log"), case("flow_route_drc_three.rpt")) == 3
    with pytest.raises(run_flow.FlowError, match="DRC report lists 3"):
        run_flow.route_violations(case("flow_route_clean.log"), case("flow_route_drc_three.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.route_violations(case("flow_slack_positive.txt"))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("")


def test_slacks_keep_side_and_sign():
    assert run_flow.worst_slacks(case("flow_slack_positive.txt")) == (3.1042, 0.2173)
    assert run_flow.worst_slacks(case("flow_slack_negative.txt")) == (-1.75, -0.041)


@pytest.mark.parametrize("name", ["flow_slack_garbled.txt", "flow_slack_unconstrained.txt",
                                  "flow_route_clean.log"])
def test_bad_slack_report_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(case(name))


def test_slack_report_with_one_side_fails():
    with pytest.raises(run_flow.FlowError, match="no worst slack for min"):
        run_flow.worst_slacks("worst slack max 1.0000\n")
    with pytest.raises(run_flow.FlowError, match="two worst max"):
        run_flow.worst_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")


def test_check_setup_warnings_are_found():
    problems = run_flow.setup_problems(case("flow_check_setup_unclocked.txt"))
    assert problems == ["Warning: There is 1 input port missing set_input_delay.",
                        "Warning: There are 2 unconstrained endpoints."]
    assert run_flow.setup_problems(case("flow_slack_positive.txt")) == []


def test_derate_of_joined_and_split_lines():
    assert run_flow.derate_pct(case("flow_derate_joined.sdc")) == pytest.approx(5.0)
    assert run_flow.derate_pct(case("flow_derate_split.sdc")) == pytest.approx(3.0)


def test_derate_takes_the_weaker_of_two_entries_in_either_order():
    lines = ["set_timing_derate -early -rise 0.9000", "set_timing_derate -early -fall 0.9800",
             "set_timing_derate -late 1.1000"]
    assert run_flow.derate_pct("\n".join(lines)) == pytest.approx(2.0)
    assert run_flow.derate_pct("\n".join(reversed(lines))) == pytest.approx(2.0)


def test_derate_missing_or_garbled_fails():
    with pytest.raises(run_flow.FlowError, match="-net_delay"):
        run_flow.derate_pct(case("flow_derate_cells_only.sdc"))
    with pytest.raises(run_flow.FlowError):
        run_flow.derate_pct("create_clock -period 20 [get_ports ref_clk]\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.05\n")


def test_gate_reset_without_a_netlist_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="6_final.v is missing"):
        run_flow.gate_reset(tmp_path)


def test_timing_without_a_database_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "flow_variable", lambda work, name: ["slow.lib"])
    with pytest.raises(run_flow.FlowError, match="6_final.odb is missing"):
        run_flow.time_corner(tmp_path, "slow")
