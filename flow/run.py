#!/usr/bin/env python3
"""Control logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "logic_flow"
DESIGN = "tobel_therm_ctrl"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
DRC_METRIC = "detailedroute__route__drc_errors"
SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA's infinite slack, which means that no path was timed, reads 1e39 ns.
NO_PATH_SLACK = 1e29

TIMING_TCL = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

if {{![check_setup -verbose]}} {{
  error "check_setup is not clean"
}}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
set report [open {{{report}}} w]
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
close $report
"""


class FlowError(Exception):
    pass


def environment_folder(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise FlowError(f"{name} is not a folder: {value}")
    return folder


def core_count():
    return max(1, min(2, len(os.sched_getaffinity(0))))


def run_logged(command, log, environment):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def require_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# parsers

def route_violations(metrics_path, drc_report_path):
    """Violations left by the detailed router, from its metrics, checked against its report."""
    try:
        metrics = json.loads(require_file(metrics_path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics in {metrics_path}: {error}") from error
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"no {DRC_METRIC} in {metrics_path}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is not a count in {metrics_path}: {count!r}")

    text = require_file(drc_report_path).read_text()
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and listed == 0:
        raise FlowError(f"no violation could be read from {drc_report_path}")
    if listed != count:
        raise FlowError(f"{drc_report_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


def timing_slacks(report_path):
    """Worst setup and hold slack in ns from the report that the timing session writes."""
    slacks = {}
    for number, line in enumerate(require_file(report_path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SLACK_NAMES:
            raise FlowError(f"unreadable line {number} in {report_path}: {line!r}")
        name, text = fields
        if name in slacks:
            raise FlowError(f"{name} given twice in {report_path}")
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{name} is not a number in {report_path}: {text!r}") from error
        if not math.isfinite(value) or abs(value) >= NO_PATH_SLACK:
            raise FlowError(f"{name} in {report_path} times no path: {text}")
        slacks[name] = value
    missing = [name for name in SLACK_NAMES if name not in slacks]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in {report_path}")
    return slacks


def worst_slacks(corner_slacks):
    """Smallest setup and hold slack over the corners."""
    if not corner_slacks:
        raise FlowError("no corner was timed")
    return {name: min(slacks[name] for slacks in corner_slacks.values()) for name in SLACK_NAMES}


# flow and timing

def run_flow(flow_home):
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(core_count()))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"]
    run_logged(command, WORK / "flow.log", environment)


def time_corner(corner, liberty, results):
    folder = WORK / "timing"
    folder.mkdir(exist_ok=True)
    report = folder / f"{corner}.rpt"
    script = folder / f"{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        liberty=require_file(liberty), odb=require_file(results / "6_final.odb"),
        sdc=require_file(SDC), spef=require_file(results / "6_final.spef"),
        early=DERATE_EARLY, late=DERATE_LATE, report=report))
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(script)]
    run_logged(command, folder / f"{corner}.log", dict(os.environ, TMPDIR="/tmp"))
    return timing_slacks(report)


def main():
    flow_home = environment_folder("FLOW_HOME")
    pdk_root = environment_folder("PDK_ROOT")
    liberty_folder = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    run_flow(flow_home)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    corner_slacks = {corner: time_corner(corner, liberty_folder / name, results)
                     for corner, name in CORNER_LIBS.items()}
    worst = worst_slacks(corner_slacks)

    print(f"route_violations = {violations}")
    for name in SLACK_NAMES:
        print(f"{name} = {worst[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"logic_flow: {error}")
