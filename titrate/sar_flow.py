"""Place and route sar_ctrl with the OpenROAD flow, and print its slack and violation figures."""
import argparse
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STAGE_PATH = os.path.join("sky130hd", "sar_ctrl", "base")
CORNERS = ("slow", "fast")

FINISH_COUNTS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]


class FlowError(Exception):
    pass


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no OpenROAD flow at {flow_home}")

    # start from an empty tree, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Yosys's ABC hangs with a long TMPDIR
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish", "drc"]
    log = os.path.join(work, "make.log")
    before = os.times()
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=env, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"sar_flow: {cpu:.0f} s of CPU, {after.elapsed - before.elapsed:.0f} s of wall time", file=sys.stderr)
    if status != 0:
        with open(log) as handle:
            sys.stderr.writelines(handle.readlines()[-40:])
        raise FlowError(f"the flow failed with status {status}, see {log}")


def read_metrics(path, keys):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{os.path.basename(path)} has no figure {key} (read {value!r})")
        values[key] = value
    return values


def check_corners(report_log):
    with open(report_log) as handle:
        text = handle.read()
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in text:
            raise FlowError(f"the final timing did not load the {corner} corner")


def read_drc_count(path):
    try:
        with open(path) as handle:
            return int(handle.read().strip())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the KLayout DRC count {path}: {error}")


def figures(work):
    logs = os.path.join(work, "logs", STAGE_PATH)
    reports = os.path.join(work, "reports", STAGE_PATH)
    check_corners(os.path.join(logs, "6_report.log"))
    finish = read_metrics(os.path.join(logs, "6_report.json"),
                          ["finish__timing__setup__ws", "finish__timing__hold__ws"] + FINISH_COUNTS)
    route = read_metrics(os.path.join(logs, "5_2_route.json"), ROUTE_COUNTS)
    violations = sum(int(finish[key]) for key in FINISH_COUNTS)
    violations += sum(int(route[key]) for key in ROUTE_COUNTS)
    violations += read_drc_count(os.path.join(reports, "6_drc_count.rpt"))
    return finish["finish__timing__setup__ws"], finish["finish__timing__hold__ws"], violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder for the flow's logs, reports and results")
    args = parser.parse_args(argv)
    work = os.path.join(os.path.abspath(args.run_dir), "orfs")
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except (OSError, FlowError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
