#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Runs the irr cases and the irr_pkg testbench
# ------------------------------------------------------------------------------
"""Checks build/bin/irr against expected.csv and runs the package testbench."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True
import make_cases  # noqa: E402

FIGURES = ["amp_i", "amp_q", "gain_ratio_db", "phase_error_deg", "irr_db", "amp_ref"]
TOLERANCE = {
    "amp_i": "amp_tol_rel", "amp_q": "amp_tol_rel", "amp_ref": "amp_tol_rel",
    "gain_ratio_db": "gain_tol_db", "phase_error_deg": "phase_tol_deg", "irr_db": "irr_tol_db",
}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SUMMARY_LINE = re.compile(r"^irr_pkg_tb: (\d+) passed, (\d+) failed$")


def read_table(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


# ------------------------------------------------------------------------------
# Command-line cases
# ------------------------------------------------------------------------------
def check_measured(case, stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            return "unexpected output line %r" % line
        figures[match.group(1)] = match.group(2)

    problems = []
    for name in FIGURES:
        wanted = case[name]
        if wanted == "":
            if name in figures:
                problems.append("%s printed but not expected" % name)
            continue
        if name not in figures:
            problems.append("%s missing" % name)
            continue
        try:
            got = float(figures[name])
        except ValueError:
            problems.append("%s = %s is not a number" % (name, figures[name]))
            continue
        target = float(wanted)
        tolerance = float(case[TOLERANCE[name]])
        if TOLERANCE[name] == "amp_tol_rel":
            tolerance *= abs(target)
        if not math.isfinite(got) or abs(got - target) > tolerance:
            problems.append("%s = %s, expected %s +- %g" % (name, figures[name], wanted, tolerance))
    return "; ".join(problems)


def check_failed(case, returncode, stdout, stderr):
    if returncode == 0:
        return "exit code 0, expected an error"
    errors = [line for line in stderr.splitlines() if line.startswith("irr: error:")]
    if not errors:
        return "exit code %d without an 'irr: error:' line" % returncode
    if case["error_text"] not in errors[0]:
        return "error %r does not mention %r" % (errors[0], case["error_text"])
    if any(FIGURE_LINE.match(line) for line in stdout.splitlines()):
        return "figures printed along with the error"
    return ""


def run_case(irr, case):
    command = [irr]
    if case["record"]:
        command.append("+rec=" + os.path.join(HERE, case["record"]))
    command += case["args"].split()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return "cannot run %s: %s" % (irr, error)
    if case["result"] == "ok":
        if result.returncode != 0:
            return "exit code %d: %s" % (result.returncode, result.stderr.strip())
        if result.stderr.strip():
            return "unexpected stderr: %s" % result.stderr.strip()
        return check_measured(case, result.stdout)
    return check_failed(case, result.returncode, result.stdout, result.stderr)


# ------------------------------------------------------------------------------
# Committed records against the generator
# ------------------------------------------------------------------------------
def same_text(committed, fresh):
    """Exact text, or numbers within two units of the last printed digit."""
    if committed == fresh:
        return True
    old_lines, new_lines = committed.splitlines(), fresh.splitlines()
    if len(old_lines) != len(new_lines):
        return False
    for old, new in zip(old_lines, new_lines):
        if old == new:
            continue
        old_fields, new_fields = old.split(), new.split()
        if len(old_fields) != len(new_fields):
            return False
        for a, b in zip(old_fields, new_fields):
            try:
                x, y = float(a), float(b)
            except ValueError:
                return False
            if a != b and abs(x - y) > 2e-8 * max(abs(x), abs(y)):
                return False
    return True


def check_generated(scratch):
    names = make_cases.write_cases(scratch)
    stale = []
    for name in names:
        committed = os.path.join(HERE, name)
        if not os.path.exists(committed):
            stale.append(name + " (not committed)")
            continue
        with open(committed) as old, open(os.path.join(scratch, name)) as new:
            if not same_text(old.read(), new.read()):
                stale.append(name)
    if stale:
        return "out of date, rerun make_cases.py: " + ", ".join(stale)
    return ""


# ------------------------------------------------------------------------------
# Package testbench
# ------------------------------------------------------------------------------
def run_testbench(vvp, testbench):
    try:
        result = subprocess.run([vvp, "-n", testbench], capture_output=True, text=True)
    except OSError as error:
        return 0, 1, ["cannot run %s: %s" % (vvp, error)]
    lines = result.stdout.splitlines()
    failures = [line[len("FAIL "):] for line in lines if line.startswith("FAIL ")]
    summaries = [SUMMARY_LINE.match(line) for line in lines if SUMMARY_LINE.match(line)]
    if not summaries:
        return 0, 1, ["irr_pkg_tb printed no summary (exit code %d)" % result.returncode]
    passed, failed = int(summaries[-1].group(1)), int(summaries[-1].group(2))
    if (failed == 0) != (result.returncode == 0):
        failures.append("irr_pkg_tb exit code %d with %d failed" % (result.returncode, failed))
        failed += 1
    if failed and not failures:
        failures.append("irr_pkg_tb reported %d failures" % failed)
    return passed, failed, failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--irr", required=True, help="the irr command")
    parser.add_argument("--testbench", required=True, help="compiled irr_pkg_tb")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--scratch", required=True, help="folder for regenerated cases")
    options = parser.parse_args()

    passed = failed = 0

    def report(name, problem):
        nonlocal passed, failed
        if problem:
            failed += 1
            print("FAIL %s: %s" % (name, problem))
        else:
            passed += 1
            print("pass %s" % name)

    table = read_table(os.path.join(HERE, "expected.csv"))
    if not table:
        report("expected.csv", "no cases")
    for case in table:
        report("irr " + case["name"], run_case(options.irr, case))

    report("generated cases", check_generated(options.scratch))

    tb_passed, tb_failed, tb_failures = run_testbench(options.vvp, options.testbench)
    for line in tb_failures:
        print("FAIL irr_pkg_tb: %s" % line)
    print("irr_pkg_tb: %d passed, %d failed" % (tb_passed, tb_failed))
    passed += tb_passed
    failed += tb_failed

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
