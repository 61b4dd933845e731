"""Figures of the logic and flow benches"""

import re
import subprocess
from pathlib import Path

import pytest

from cistap import flow_bench, logic_bench
from cistap.flow_bench import FlowError
from cistap.logic_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
CTRL = logic_bench.BENCHES["ctrl_tb"]
RESET = logic_bench.BENCHES["reset_tb"]
CTRL3 = logic_bench.BENCHES3["ctrl3_tb"]
RESET3 = logic_bench.BENCHES3["reset_tb"]
BENCH_FOLDER = ROOT / "benches" / "logic"


def text(name):
    return (CASES / name).read_text()


def test_logic_counts_of_passing_benches(say):
    say("ctrl_pass.txt and reset_pass.txt, both clean")
    assert logic_bench.parse_counts(text("ctrl_pass.txt"), CTRL) == {"checks": 17347, "failures": 0}
    assert logic_bench.parse_counts(text("reset_pass.txt"), RESET) == {"reset_checks": 9098, "reset_unknowns": 0}


def test_logic_counts_of_a_planted_fault(say):
    say("ctrl_fault.txt, decoder index inverted")
    assert logic_bench.parse_counts(text("ctrl_fault.txt"), CTRL) == {"checks": 17347, "failures": 2631}


def test_logic3_counts_of_passing_benches(say):
    say("ctrl3_pass.txt and reset3_pass.txt, both clean")
    assert logic_bench.parse_counts(text("ctrl3_pass.txt"), CTRL3) == {"checks": 36246, "failures": 0}
    assert logic_bench.parse_counts(text("reset3_pass.txt"), RESET3) == {"reset_checks": 9403, "reset_unknowns": 0}


def test_logic3_counts_of_the_stage_swap(say):
    say("ctrl3_stage_swapped.txt, sel180 bits exchanged")
    assert logic_bench.parse_counts(text("ctrl3_stage_swapped.txt"), CTRL3) == {"checks": 36246, "failures": 4158}


def test_logic_widths_name_their_tops_benches_and_words(say):
    for bits, (top, benches, codes, _) in logic_bench.WIDTHS.items():
        word = logic_bench.scan_word(codes)
        say(f"{bits} bits: {top}, {', '.join(benches)}, word {word}")
        assert len(word) == 3 * len(codes) == 6 * bits
        assert len(set(codes)) == len(codes)
        for name in benches:
            source = (BENCH_FOLDER / f"{name}.sv").read_text()
            assert f"module {name};" in source and f"{top} dut (" in source
    assert logic_bench.scan_word(logic_bench.WIDTHS[3][2]) == "111010101011110001"
    assert logic_bench.scan_word(logic_bench.WIDTHS[2][2]) == "101011110001"


def test_logic_bench_refuses_other_widths(say):
    say("--bits 4 is refused")
    with pytest.raises(SystemExit):
        logic_bench.main(["--bits", "4"])


# checks of the live benches, with no failure and no unknown after reset
LIVE_COUNTS = {
    2: {"checks": 17343, "failures": 0, "reset_checks": 9098, "reset_unknowns": 0},
    3: {"checks": 36246, "failures": 0, "reset_checks": 9403, "reset_unknowns": 0},
}


@pytest.mark.parametrize("bits", sorted(logic_bench.WIDTHS))
def test_logic_benches_pass_on_the_rtl(bits, tmp_path, capsys, say):
    say(f"running the {bits}-bit benches in Icarus")
    assert logic_bench.main(["--bits", str(bits), "--folder", str(tmp_path)]) == 0
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", capsys.readouterr().out))
    assert {name: int(value) for name, value in found.items()} == LIVE_COUNTS[bits]


def test_reference_register_is_shared(say):
    shared = (BENCH_FOLDER / "scan_tester.svh").read_text()
    for bits, (_, benches, codes, _) in logic_bench.WIDTHS.items():
        name = next(name for name in benches if name.startswith("ctrl"))
        source = (BENCH_FOLDER / f"{name}.sv").read_text()
        say(f"{name}: {len(codes)} codes, reference register from scan_tester.svh")
        assert re.search(rf"(?m)^  localparam int CODES = {len(codes)};$", source)
        for definition in ("function automatic logic [BITS-1:0] word_of", "function automatic int model_code",
                           "task automatic model_shift", "task automatic check_codes", "logic model [BITS];"):
            assert definition in shared and definition not in source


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


def test_flow_report_of_the_3_bit_logic(say):
    found = flow_bench.parse_report(text("report3_pass.txt"))
    say(f"report3_pass.txt: setup {found['setup_slack_ns']} ns, hold {found['hold_slack_ns']} ns")
    assert found["setup_slack_ns"] == pytest.approx(1.4620)
    assert found["hold_slack_ns"] == pytest.approx(0.1143)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.3475)
    assert found["cell_count"] == 96
    assert found["core_area_um2"] == pytest.approx(4833.56)


@pytest.mark.parametrize("bits", sorted(flow_bench.WIDTHS))
def test_flow_configs_name_their_design_and_sources(bits, say):
    design, config, _ = flow_bench.WIDTHS[bits]
    settings = config.read_text().replace("\\\n", " ")
    say(f"{config.name}: {design}")
    assert re.search(rf"(?m)^export DESIGN_NAME = {design}$", settings)
    sources = re.search(r"(?m)^export VERILOG_FILES = (.*)$", settings).group(1).split()
    assert [Path(source).name for source in sources] == ["cistap_decode.sv", "cistap_trim_chain.sv", f"{design}.sv"]

    # constrain every output of the top: selects to 2 ns, the rest to the scan clock
    sdc = (ROOT / "flow" / Path(re.search(r"(?m)^export SDC_FILE = (.*)$", settings).group(1)).name).read_text()
    ports = re.findall(r"output\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", (ROOT / "rtl" / f"{design}.sv").read_text())
    selects = [port for port in ports if port.startswith("sel")]
    assert selects == (["sel"] if bits == 2 else ["sel", "sel180"])
    assert all(f"{port}[*]" in sdc for port in ports if port != "scan_out")
    assert "set_max_delay 2.0" in sdc


def evaluated(config, folder):
    """Variables of a flow configuration as make expands them."""
    probe = folder / f"probe_{config.stem}.mk"
    probe.write_text(f"include {config}\n"
                     "$(foreach name,$(sort $(filter-out MAKEFILE_LIST,$(.VARIABLES))),$(if $(filter file,$(origin $(name))),"
                     "$(info $(name)=$($(name)))))\n"
                     "all: ;@:\n")
    listed = subprocess.run(["make", "--no-print-directory", "-f", str(probe)], capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    return dict(line.split("=", 1) for line in listed.stdout.splitlines())


def test_flow_config3_changes_only_design_sources_constraints_and_area(tmp_path, say):
    settings = evaluated(flow_bench.WIDTHS[2][1], tmp_path)
    settings3 = evaluated(flow_bench.WIDTHS[3][1], tmp_path)
    changed = sorted(name for name in settings.keys() | settings3.keys() if settings.get(name) != settings3.get(name))
    say(f"config3.mk over config.mk: {', '.join(changed)}")
    assert changed == ["CORE_AREA", "DESIGN_NAME", "DESIGN_NICKNAME", "DIE_AREA", "SDC_FILE", "VERILOG_FILES"]
    assert settings3["DESIGN_NAME"] == flow_bench.WIDTHS[3][0]
    assert settings3["PROJECT_DIR"] == str(ROOT)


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
