#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py  Test controller reset test and trim bench
# ------------------------------------------------------------------------------
"""Compiles and runs the test controller's two testbenches in Icarus.

Usage: logic_bench.py --params FILE --dir DIR [--model FILE ...]

Prints the figures as `name = value` on stdout. Compiler and simulator logs
and the testbenches' reports stay in DIR. Any compile error, crash, missing
figure or unparsed report line is an error.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RESET_SOURCES = ["rtl/trim_ctrl.sv", "tb/trim_ctrl_reset_tb.sv"]
# trim_ctrl goes first so that its timescale also covers the packages
BENCH_HEAD = ["rtl/trim_ctrl.sv", "rtl/number_text_pkg.sv", "rtl/irr_pkg.sv"]
BENCH_TAIL = ["tb/trim_ctrl_tb.sv"]
MODEL = ["model/iroise_model_pkg.sv", "model/iroise_quad_model.sv"]

RESET_FIGURES = ["unknown_outputs", "failures"]
BENCH_FIGURES = ["failures", "frames", "short_frames", "long_frames",
                 "irr_2g4_db", "irr_5g2_db"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
MISS = "* miss:"


def fail(message):
    sys.exit(f"logic_bench: error: {message}")


def tool(variable, default):
    name = os.environ.get(variable, default)
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not installed")
    return path


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT)
    return result.returncode


def compile_design(iverilog, sources, output, log):
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            fail(f"{source} is missing")
    command = [iverilog, "-g2012", "-Wall", "-o", output] + sources
    if run(command, log) != 0 or not os.path.isfile(output):
        fail(f"compile error, see {log}")


def simulate(vvp, design, arguments, log, report):
    if os.path.exists(report):
        os.remove(report)
    code = run([vvp, "-n", design] + arguments, log)
    if code != 0:
        fail(f"{os.path.basename(design)} stopped with exit code {code}, see {log}")
    if not os.path.isfile(report):
        fail(f"{os.path.basename(design)} wrote no report, see {log}")


def parse_report(report, wanted):
    """Return the figures and miss lines of a report; every line must parse."""
    figures = {}
    misses = []
    with open(report) as stream:
        for number, line in enumerate(stream, 1):
            line = line.rstrip("\n")
            if line.startswith(MISS):
                misses.append(line)
                continue
            match = FIGURE.match(line)
            if not match:
                fail(f"{report}:{number}: unparsed line: {line!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                fail(f"{report}:{number}: {name} is not a number: {text!r}")
            if not math.isfinite(value):
                fail(f"{report}:{number}: {name} is not finite: {text}")
            if name in figures:
                fail(f"{report}:{number}: {name} printed twice")
            figures[name] = (value, text)
    for name in wanted:
        if name not in figures:
            fail(f"{report} has no {name}")
    return figures, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--dir", required=True, help="folder for logs and reports")
    parser.add_argument("--model", nargs="+", default=MODEL,
                        help="model sources in compile order, from the project root")
    options = parser.parse_args()

    params = os.path.abspath(options.params)
    if not os.path.isfile(params):
        fail(f"model parameter file {options.params} is missing")
    folder = os.path.abspath(options.dir)
    os.makedirs(folder, exist_ok=True)
    iverilog = tool("IVERILOG", "iverilog")
    vvp = tool("VVP", "vvp")

    # compile
    reset_design = os.path.join(folder, "trim_ctrl_reset_tb.vvp")
    bench_design = os.path.join(folder, "trim_ctrl_tb.vvp")
    bench_sources = BENCH_HEAD + options.model + BENCH_TAIL
    compile_design(iverilog, RESET_SOURCES, reset_design,
                   os.path.join(folder, "reset_compile.log"))
    compile_design(iverilog, bench_sources, bench_design,
                   os.path.join(folder, "bench_compile.log"))

    # run
    reset_report = os.path.join(folder, "reset_report.txt")
    bench_report = os.path.join(folder, "bench_report.txt")
    simulate(vvp, reset_design, [f"+report={reset_report}"],
             os.path.join(folder, "reset_sim.log"), reset_report)
    simulate(vvp, bench_design, [f"+model_params={params}", f"+report={bench_report}"],
             os.path.join(folder, "bench_sim.log"), bench_report)

    # figures
    reset, reset_misses = parse_report(reset_report, RESET_FIGURES)
    bench, bench_misses = parse_report(bench_report, BENCH_FIGURES)
    for line in reset_misses + bench_misses:
        print(line, file=sys.stderr)
    failures = int(reset["failures"][0]) + int(bench["failures"][0])
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs'][1]}")
    for name in BENCH_FIGURES[1:]:
        print(f"{name} = {bench[name][1]}")


if __name__ == "__main__":
    main()
