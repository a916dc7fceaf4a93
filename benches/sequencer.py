#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/norsa_seq.sv"]
BENCH = ROOT / "rtl/tb/sequencer_tb.sv"
RESET = ROOT / "rtl/tb/sequencer_reset.sv"


class SimulationError(Exception):
    pass


# LOG PARSING
def read_count(text, name):
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"{name}: {len(values)} summary lines, one expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise SimulationError(f"{name}: not a count: {values[0]!r}")
    return int(values[0])


def bench_failures(text):
    if read_count(text, "checks") == 0:
        raise SimulationError("the bench compared nothing")
    return read_count(text, "failures")


def reset_unknowns(text):
    if read_count(text, "samples") == 0:
        raise SimulationError("the reset test sampled nothing")
    return read_count(text, "unknown_outputs")


# SIMULATION
def simulate(sources, top, folder, defines=(), name=None):
    name = name or top
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise SimulationError(f"iverilog failed on {name}, see {log}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp failed on {name} (exit {run.returncode}), see {log}")
    return run.stdout


def work_folder(default):
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / default)


def main():
    folder = work_folder("build/sequencer")
    try:
        failures = bench_failures(simulate([BENCH, *RTL], "sequencer_tb", folder))
        unknowns = reset_unknowns(simulate([RESET, *RTL], "sequencer_reset", folder))
    except (SimulationError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
