#!/usr/bin/env python3
# Control logic through the stock flow

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bench.flow import flow_reports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "bench" / "flow" / "flow_corner.tcl"
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}
STAGE = re.compile(r"^Running (\S+), stage (\S+)$")

# The router's threads gain little wall time on a block this small and cost CPU time.
MAX_CORES = 2


class FlowError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def flow_make(flow_home, work, cores, *targets, log=None):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    if log is None:
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()[-400:]}")
        return result.stdout
    with open(log, "w") as log_file:
        process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log_file.write(line)
            match = STAGE.match(line.strip())
            if match:
                progress(f"flow: {match.group(2)}")
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow's make {' '.join(targets)} failed with exit {status}, see {log}")
    return None


def flow_variables(flow_home, work, names):
    text = flow_make(flow_home, work, 1, *[f"print-{name}" for name in names])
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def time_corner(corner, libs, results, out_dir):
    report = out_dir / f"corner_{corner}.rpt"
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBS=" ".join(libs),
                       FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(SDC),
                       FLOW_SPEF=str(results / "6_final.spef"))
    progress(f"timing: {corner} corner into {report}")
    with open(report, "w") as report_file:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)],
                                env=environment, stdout=report_file, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"openroad at the {corner} corner failed with exit {status}, see {report}")
    try:
        return flow_reports.corner_figures(report.read_text())
    except flow_reports.ReportError as error:
        raise FlowError(f"{corner} corner, {report}: {error}") from None


def run(out_dir):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set, so the stock flow cannot be found")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = out_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cores = max(1, min(MAX_CORES, os.cpu_count() or 1))

    # the stock flow to the final database
    log = out_dir / "flow.log"
    progress(f"flow: {CONFIG} on {cores} cores, log in {log}")
    flow_make(flow_home, work, cores, "finish", log=log)

    variables = flow_variables(flow_home, work, [*CORNER_LIBS.values(), "RESULTS_DIR", "LOG_DIR"])
    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])

    # detailed-route violations
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"no detailed-route log at {route_log}")
    try:
        violations = flow_reports.route_violations(route_log.read_text())
    except flow_reports.ReportError as error:
        raise FlowError(f"{route_log}: {error}") from None

    # each corner in a session of its own
    figures = {corner: time_corner(corner, variables[name], results, out_dir)
               for corner, name in CORNER_LIBS.items()}

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    for kind in ("setup", "hold"):
        corner, slack = flow_reports.worst_corner(
            {corner: figures[corner][f"{kind}_slack_ns"] for corner in ("slow", "fast")})
        progress(f"worst {kind} slack at the {corner} corner")
        print(f"{kind}_slack_ns = {slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {figures['typical']['power_mw']:.4f}")
    print(f"cell_count = {figures['typical']['cell_count']}")
    print(f"area_um2 = {figures['typical']['area_um2']:.1f}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow bench failed: not started by signoff, missing SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        run(Path(os.environ["SIGNOFF_DIR"]).resolve())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        times = os.times()
        print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
