"""Figures of the logic and flow benches"""

from pathlib import Path

import pytest

from cistap import flow_bench, logic_bench
from cistap.flow_bench import FlowError
from cistap.logic_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "logic"
CTRL = logic_bench.BENCHES["ctrl_tb"]
RESET = logic_bench.BENCHES["reset_tb"]


def text(name):
    return (CASES / name).read_text()


def test_logic_counts_of_passing_benches(say):
    say("ctrl_pass.txt and reset_pass.txt, both clean")
    assert logic_bench.parse_counts(text("ctrl_pass.txt"), CTRL) == {"checks": 17347, "failures": 0}
    assert logic_bench.parse_counts(text("reset_pass.txt"), RESET) == {"reset_checks": 9098, "reset_unknowns": 0}


def test_logic_counts_of_a_planted_fault(say):
    say("ctrl_fault.txt, decoder index inverted")
    assert logic_bench.parse_counts(text("ctrl_fault.txt"), CTRL) == {"checks": 17347, "failures": 2631}


@pytest.mark.parametrize("case, names", [
    ("ctrl_stopped.txt", CTRL),
    ("ctrl_garbled.txt", CTRL),
    ("ctrl_twice.txt", CTRL),
    ("reset_no_checks.txt", RESET),
    ("reset_no_count.txt", RESET),
])
def test_logic_counts_refuse_a_bad_log(case, names, say):
    with pytest.raises(BenchError) as refused:
        logic_bench.parse_counts(text(case), names)
    say(f"{case}: {refused.value}")


def test_logic_counts_refuse_an_empty_log():
    with pytest.raises(BenchError):
        logic_bench.parse_counts("", CTRL)


def test_flow_report_known_answer(say):
    found = flow_bench.parse_report(text("report_pass.txt"))
    say(f"report_pass.txt: setup {found['setup_slack_ns']} ns, hold {found['hold_slack_ns']} ns")
    assert found["setup_slack_ns"] == pytest.approx(1.4667)
    assert found["hold_slack_ns"] == pytest.approx(0.1228)
    assert found["setup_slack_slow_ns"] == pytest.approx(1.4667)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.3697)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.7868)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1228)
    assert found["cell_count"] == 64
    assert found["core_area_um2"] == pytest.approx(3374.78)
    assert found["electrical_violations"] == 0
    assert found["antenna_nets"] == 0


def test_flow_report_worst_in_either_corner(say):
    say("report_swapped.txt: worst setup at fast, worst hold at slow")
    found = flow_bench.parse_report(text("report_swapped.txt"))
    assert found["setup_slack_ns"] == pytest.approx(0.9)
    assert found["hold_slack_ns"] == pytest.approx(0.05)


def test_flow_report_keeps_a_negative_slack(say):
    say("report_negative.txt: -0.25 ns setup at fast")
    assert flow_bench.parse_report(text("report_negative.txt"))["setup_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("case", [
    "report_no_fast.txt",
    "report_untimed.txt",
    "report_stopped.txt",
    "report_unconstrained.txt",
])
def test_flow_report_refuses_a_bad_report(case, say):
    with pytest.raises(FlowError) as refused:
        flow_bench.parse_report(text(case))
    say(f"{case}: {refused.value}")


def test_route_counts(say):
    say("route_clean and route_errors")
    assert flow_bench.parse_route(text("route_clean.json"), text("route_clean.rpt")) == 0
    assert flow_bench.parse_route(text("route_errors.json"), text("route_errors.rpt")) == 2


@pytest.mark.parametrize("metrics, report", [
    ("route_no_count.json", "route_clean.rpt"),
    ("route_stopped.json", "route_clean.rpt"),
    ("route_clean.json", "route_errors.rpt"),
    ("route_errors.json", "route_clean.rpt"),
])
def test_route_refuses_bad_or_disagreeing_files(metrics, report, say):
    with pytest.raises(FlowError) as refused:
        flow_bench.parse_route(text(metrics), text(report))
    say(f"{metrics} with {report}: {refused.value}")


def test_klayout_counts(say):
    say("drc_clean.lyrdb and drc_two.lyrdb")
    assert flow_bench.parse_drc(text("drc_clean.lyrdb"), text("drc_run.txt")) == 0
    assert flow_bench.parse_drc(text("drc_two.lyrdb"), text("drc_run.txt")) == 2


@pytest.mark.parametrize("database, log", [
    ("drc_stopped.lyrdb", "drc_run.txt"),
    ("drc_clean.lyrdb", "drc_no_antenna.txt"),
    ("report_pass.txt", "drc_run.txt"),
])
def test_klayout_refuses_a_bad_run(database, log, say):
    with pytest.raises(FlowError) as refused:
        flow_bench.parse_drc(text(database), text(log))
    say(f"{database} with {log}: {refused.value}")


def test_violations_add_every_kind(say):
    found = flow_bench.parse_report(text("report_violations.txt"))
    found["route_drc_errors"] = flow_bench.parse_route(text("route_errors.json"), text("route_errors.rpt"))
    found["klayout_drc_errors"] = flow_bench.parse_drc(text("drc_two.lyrdb"), text("drc_run.txt"))
    say("2 electrical, 1 antenna, 2 routing and 2 KLayout violations")
    assert flow_bench.violations(found) == 7


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read(tmp_path / "5_route_drc.rpt")
