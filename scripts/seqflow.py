#!/usr/bin/env python3
# ==============================================================================
# seqflow.py     sequencer through the stock OpenROAD flow
# ==============================================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

WORK = Path("build/seqflow")
CONFIG = Path("flow/config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"


class FlowError(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(command[:3])} ... exited {status}, see {log}\n" + "\n".join(tail))


# report parsing

def slacks(text):
    """Return {(corner, 'max'|'min'): worst slack} from report.tcl's output."""
    found = {}
    key = None
    for line in text.splitlines():
        header = re.match(r"^paths (\w+) (max|min)$", line)
        if header:
            key = (header.group(1), header.group(2))
            found[key] = []
            continue
        slack = re.match(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", line)
        if slack and key:
            found[key].append(float(slack.group(1)))
    for corner in ("slow", "fast"):
        for delay in ("max", "min"):
            if not found.get((corner, delay)):
                raise FlowError(f"no {delay} path reported at the {corner} corner")
    return {key: min(values) for key, values in found.items()}


def antenna_nets(text):
    match = re.search(r"^antenna_nets (\d+)$", text, re.MULTILINE)
    if not match:
        raise FlowError("antenna check not reported")
    return int(match.group(1))


def drc_count(path):
    if not path.exists():
        raise FlowError(f"{path} not written")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def route_drc(path):
    metrics = json.loads(path.read_text())
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"no DRC count of the detailed router in {path}")
    return value


# flow

def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("NUM_CORES", str(os.cpu_count() or 1))

    # project's netlist
    run(["make", "--no-print-directory", "sequencer"], "build/seqflow_netlist.log", env)

    # stock flow, from a clean work folder
    # The flow takes the project's own Yosys netlist (SYNTH_NETLIST_FILES in
    # flow/config.mk) in place of its synthesis step.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    started = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={env['NUM_CORES']}"], WORK / "flow.log", env)

    # both corners on the routed layout
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    report_env = dict(env, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
                      PLATFORM_DIR=f"{flow_home}/platforms/{PLATFORM}")
    run(["openroad", "-no_init", "-no_splash", "-exit", "flow/report.tcl"], WORK / "report.log", report_env)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    text = (WORK / "report.log").read_text()
    worst = slacks(text)
    antennas = antenna_nets(text)
    final_drc = drc_count(reports / "6_check_drc.rpt")
    router_drc = route_drc(logs / "5_2_route.json")

    for (corner, delay), value in sorted(worst.items()):
        kind = "setup" if delay == "max" else "hold"
        print(f"{kind}_slack_{corner}_ns = {value:.4f}")
    print(f"router_drc_errors = {router_drc}")
    print(f"final_drc_errors = {final_drc}")
    print(f"antenna_nets = {antennas}")
    print(f"seqflow: flow and report took {wall:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU on {env['NUM_CORES']} cores")

    print(f"violations = {router_drc + final_drc + antennas}")
    print(f"setup_slack_ns = {min(worst[(c, 'max')] for c in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(worst[(c, 'min')] for c in ('slow', 'fast')):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)
