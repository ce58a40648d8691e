#!/usr/bin/env python3
"""Sequencer bench: directed checks, the loop through the model and the reset test, in RTL and in kit cells."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "solflip_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_design.params"
NETLIST = ROOT / "build" / "synth" / "sequencer.v"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# The kit's functional cell models give every flip-flop a 1 ns delay, so the gate-level checks allow 5 ns.
GATE_OPTIONS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-Psequencer_tb.DELAY_NS=5"]
GATE_SOURCES = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST]

# build name: top module, sources and options
BUILDS = {
    "rtl": ("sequencer_tb", [BENCH, RTL], []),
    "gate": ("sequencer_tb", GATE_SOURCES + [BENCH], GATE_OPTIONS),
    "model": ("sequencer_model_tb", [BENCH, RTL, MODEL], []),
    "reset_rtl": ("sequencer_reset_tb", [BENCH, RTL], []),
    "reset_gate": ("sequencer_reset_tb", GATE_SOURCES + [BENCH], GATE_OPTIONS),
}

# run name: build, plusargs, figure
RUNS = [
    ("rtl", "rtl", [], "failures"),
    ("gate", "gate", [], "failures"),
    ("model_vrec_1v5", "model", [f"+params={PARAMS}", "+vrec=1.5"], "failures"),
    ("model_vrec_1v8", "model", [f"+params={PARAMS}", "+vrec=1.8"], "failures"),
    ("reset_rtl", "reset_rtl", [], "unknown_outputs"),
    ("reset_gate", "reset_gate", [], "unknown_outputs"),
]


def stop(message):
    print(f"sequencer: {message}", file=sys.stderr)
    sys.exit(1)


def compile_build(run, name):
    top, sources, options = BUILDS[name]
    for source in sources:
        if not source.is_file():
            stop(f"{source} not found" + (" (make synth writes it)" if source == NETLIST else ""))
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top] + options + [str(s) for s in sources]
    result = subprocess.run(command, cwd=run, capture_output=True, text=True)
    (run / f"{name}.compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"iverilog failed on {name}, see {run / (name + '.compile.log')}")


def simulate(run, name, build, plusargs, figure):
    result = subprocess.run(["vvp", "-n", f"{build}.vvp"] + plusargs, cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP error)", log, re.M):
        stop(f"simulation {name} failed, see {run / (name + '.log')}")
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.M)
    if len(values) != 1:
        stop(f"simulation {name} printed {len(values)} readable lines of {figure}, see {run / (name + '.log')}")
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"FAIL {name}:{line[4:]}")
    return int(values[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        stop("SIGNOFF_DIR is not set")
    run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run.mkdir(parents=True, exist_ok=True)

    for name in BUILDS:
        compile_build(run, name)

    totals = {"failures": 0, "unknown_outputs": 0}
    for name, build, plusargs, figure in RUNS:
        totals[figure] += simulate(run, name, build, plusargs, figure)

    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
