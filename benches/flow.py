#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sequencer import BENCH, ROOT, SimulationError, bench_failures, simulate, work_folder

WORK = ROOT / "build/flow"
RUN = "sky130hd/norsa_seq/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# REPORT PARSING
def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def drc_violations(text):
    # The router writes an empty report when it leaves no violation.
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def finish_violations(text):
    total = 0
    for kind in ("max slew", "max fanout", "max cap", "setup", "hold"):
        counts = re.findall(rf"^{kind} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(counts) != 1 or not counts[0].isdigit():
            raise FlowError(f"final report: no single count of {kind} violations")
        total += int(counts[0])
    return total


def antenna_violations(text):
    # The last check in the routing log is the one on the finished routes.
    total = 0
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        counts = re.findall(rf"\[INFO {code}\] Found (\S+) {kind} violations\.", text)
        if not counts or not counts[-1].isdigit():
            raise FlowError(f"routing log: no antenna check of {kind}s")
        total += int(counts[-1])
    return total


def worst_slacks(text):
    slacks = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            found = re.findall(rf"^{corner} {check}_slack_ns = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise FlowError(f"timing: {len(found)} {check} slacks at {corner}, one expected")
            try:
                value = float(found[0])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FlowError(f"timing: {check} slack at {corner} is {found[0]!r}")
            values.append(value)
        slacks[check] = min(values)
    return slacks["setup"], slacks["hold"]


# FLOW STEPS
def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("flow: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    results = WORK / "results" / RUN
    reports = WORK / "reports" / RUN
    logs = WORK / "logs" / RUN
    environment = dict(os.environ, TMPDIR="/tmp")

    try:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                f"WORK_HOME={WORK}", f"NORSA_ROOT={ROOT}", "NUM_CORES=2"]
        run(make, WORK / "make.log", env=environment)

        # The flow's own run target pipes OpenROAD into tee and loses its exit code, so the
        # four slack lines that the parser requires are the test of a finished run.
        run(make + ["run", f"RUN_SCRIPT={ROOT}/flow/sta.tcl", "RUN_LOG_NAME_STEM=7_sta"],
            WORK / "sta.log", env=environment)
        setup, hold = worst_slacks(read_text(WORK / "sta.log"))

        violations = drc_violations(read_text(reports / "5_route_drc.rpt"))
        violations += finish_violations(read_text(reports / "6_finish.rpt"))
        violations += antenna_violations(read_text(logs / "5_2_route.log"))

        # The gate netlist has no supply pins, so the cell models tie their own.
        netlist = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", results / "6_final.v"]
        gate_log = simulate([BENCH, *netlist], "sequencer_tb", work_folder("build/flow/gates"),
                            defines=("FUNCTIONAL", "UNIT_DELAY=#1"), name="sequencer_gates")
        gate_failures = bench_failures(gate_log)
    except (FlowError, SimulationError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"gate_failures = {gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
