"""Flow bench of the control logic"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "flow" / "report.tcl"

# design, flow configuration and default folder for each width of the phase word
WIDTHS = {
    2: ("cistap_ctrl", ROOT / "flow" / "config.mk", "build/flow"),
    3: ("cistap3_ctrl", ROOT / "flow" / "config3.mk", "build/flow3"),
}
PLATFORM = "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
DRC_DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
DRC_ENDS = ("tables 'main' completed", "Completed running Antenna checks", "maximum ruleSet completed")

# OpenSTA's worst slack where no path is timed is about 1e30
UNTIMED = 1e20


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def single(text, name):
    found = re.findall(rf"^{name} (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report gives {name} {len(found)} times")
    return found[0]


def parse_report(text):
    """Figures of flow/report.tcl, worst over both corners."""
    if not re.search(r"^report finished$", text, re.M):
        raise FlowError("the timing report stopped before its end")

    slack = {}
    for corner, setup, hold in re.findall(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$", text, re.M):
        if corner in slack:
            raise FlowError(f"corner {corner} is reported twice")
        slack[corner] = (number(setup, f"setup slack at {corner}"), number(hold, f"hold slack at {corner}"))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError(f"no slack at corner {', '.join(missing)}")
    for corner, values in slack.items():
        if max(abs(value) for value in values) > UNTIMED:
            raise FlowError(f"no timed path at corner {corner}")

    found = {
        "setup_slack_ns": min(slack[corner][0] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner][1] for corner in CORNERS),
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"], found[f"hold_slack_{corner}_ns"] = slack[corner]
    for name in ("constraint_problems", "electrical_violations", "antenna_nets", "cell_count"):
        value = number(single(text, name), name)
        if value < 0 or value != int(value):
            raise FlowError(f"{name} is not a count: {value}")
        found[name] = int(value)
    found["core_area_um2"] = number(single(text, "core_area_um2"), "core_area_um2")
    if found["constraint_problems"]:
        raise FlowError("check_setup finds unconstrained or unclocked paths, so the slack is not worst")
    return found


def parse_route(metrics_text, drc_text):
    """Detailed-routing DRC count from the route stage's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as problem:
        raise FlowError(f"route metrics are not JSON: {problem}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics have no detailedroute__route__drc_errors count")
    listed = bool(drc_text.strip())
    if listed != (count > 0):
        raise FlowError(f"route metrics count {count} DRC errors, but the route DRC report is {'not ' if listed else ''}empty")
    return count


def parse_drc(database_text, log_text):
    """Violations in the kit's KLayout report database."""
    for end in DRC_ENDS:
        if end not in log_text:
            raise FlowError(f"the KLayout DRC log lacks {end!r}")
    try:
        root = ElementTree.fromstring(database_text)
    except ElementTree.ParseError as problem:
        raise FlowError(f"the KLayout DRC database is not XML: {problem}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the KLayout DRC database has no item list")
    return len(root.findall("items/item"))


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def violations(found):
    """Routing DRC, antenna, slew, capacitance and fanout violations and the kit's DRC errors."""
    return sum(found[name] for name in ("route_drc_errors", "antenna_nets", "electrical_violations", "klayout_drc_errors"))


def read(path):
    return need(path).read_text()


def flow_command(flow_home, config, work, cores, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def run(command, log, what, env=None, accept=(0,)):
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if code not in accept:
        raise FlowError(f"{what} failed with exit code {code}, see {log}")


def klayout_python():
    """An interpreter with the klayout module."""
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    raise FlowError("no Python with the klayout module (set PYTHON_EXE)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="route the control logic with the stock flow and report slack and violations")
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=2,
                        help="phase bits: 2 for cistap_ctrl, 3 for cistap3_ctrl")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cores", type=int, choices=(1, 2), default=1, help="threads of each flow step (NUM_CORES)")
    args = parser.parse_args(argv)

    design, config, default_folder = WIDTHS[args.bits]
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", default_folder)).resolve()
    work = folder / "orfs"
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        # An empty FLOW_HOME would run the project's own Makefile.
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"]).resolve()
        if not (flow_home / "scripts" / "variables.mk").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
            raise FlowError(f"{flow_home} holds no stock flow with the {PLATFORM} platform")
        for tool in ("make", "openroad", "yosys"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not installed")

        # start from an empty work folder
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # run the stock flow stage by stage
        # Make variables given to a calling make would reach the flow through MAKEFLAGS.
        env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        start = time.monotonic()
        for stage in STAGES:
            began = time.monotonic()
            run(flow_command(flow_home, config, work, args.cores, stage), folder / f"{stage}.log", f"flow stage {stage}", env)
            print(f"{stage} done in {time.monotonic() - began:.0f} s", flush=True)
        print(f"stock flow on {design} done in {time.monotonic() - start:.0f} s on {args.cores} core(s)", flush=True)

        # time both corners with the derate
        print("timing the routed block at slow and fast corners", flush=True)
        run(flow_command(flow_home, config, work, args.cores, f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=report", "run"),
            folder / "report.log", "timing report", env)
        found = parse_report(read(folder / "report.log"))

        # count routing violations
        stem = Path(PLATFORM) / design / "base"
        found["route_drc_errors"] = parse_route(read(work / "logs" / stem / "5_2_route.json"),
                                                read(work / "reports" / stem / "5_route_drc.rpt"))

        # run the kit's KLayout deck on one thread
        # Density is left out, as it is judged on the whole chip after fill.
        print("running the kit's KLayout DRC with antenna rules, without density", flush=True)
        drc_folder = folder / "drc"
        shutil.rmtree(drc_folder, ignore_errors=True)
        gds = need(work / "results" / stem / "6_final.gds")
        run([klayout_python(), str(need(pdk_root / DRC_DECK)), f"--path={gds}", f"--run_dir={drc_folder}", "--mp=1",
             "--run_mode=flat", "--no_density", "--antenna", f"--topcell={design}"],
            folder / "drc.log", "KLayout DRC", accept=(0, 1))
        found["klayout_drc_errors"] = parse_drc(read(drc_folder / f"6_final_{design}_full.lyrdb"), read(folder / "drc.log"))
    except FlowError as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    found["violations"] = violations(found)
    print(f"flow and checks done in {time.monotonic() - start:.0f} s")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
