#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Cases for the trim picker and the mismatch post step
# ------------------------------------------------------------------------------
"""Writes a linear step table and I/Q records of known imbalance, runs
tools/trim_pick.py and the mismatch post step of tools/post.py on them and
compares the codes and figures with the answers worked out below.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
sys.path.insert(0, os.path.join(HERE, "..", "irr"))
sys.dont_write_bytecode = True
import make_cases  # noqa: E402

F_IF = 20e6
F_LO = {"2g4": 2.4e9, "5g2": 5.2e9}
SENSE = {"2g4": 1, "5g2": -1}
AMP_REF = 0.003
PER_PERIOD = 1250
IRR_TOLERANCE_DB = 0.05

# ------------------------------------------------------------------------------
# Step table
# ------------------------------------------------------------------------------
# Linear steps per code from the mid code: varactor 2.5 deg and 0.01 dB (3.0
# deg at 85 C, and -2.5 deg in the 5.2 GHz band, whose sense is reversed),
# balun current 0.1 deg and 0.2 dB. The mid-code offset of 1 deg must cancel.
def step_table():
    lines = ["# linear step table of the trim picker cases",
             "# band temp_c dac code phase_error_deg gain_ratio_db irr_db"]
    for band in F_LO:
        for temp in (-20, 85):
            var_step = (3.0 if temp == 85 else 2.5) * SENSE[band]
            for code in range(16):
                lines.append(f"{band} {temp} var {code} {var_step * (code - 8) + 1.0:.4f} {0.01 * (code - 8):.4f} 0")
            for code in range(16):
                lines.append(f"{band} {temp} bal {code} {0.1 * (code - 8) + 1.0:.4f} {0.2 * (code - 8):.4f} 0")
    return "\n".join(lines) + "\n"


# Worked answers: at -20 C a 2.4 GHz record of +9 deg and -0.6 dB needs
# -3.6 steps of varactor and +3 of balun current, so 4/11 leaves -0.7 deg and
# -0.04 dB; at 85 C 5/11 leaves 0.3 deg and -0.03 dB. A 5.2 GHz record of
# +5 deg read with its own sense needs +2 steps, so 10/8.
# name: (band, temp, codes measured at, phase error, gain ratio dB, expected codes, refine)
PICKS = {
    "known_imbalance_2g4": ("2g4", "-20", "8 8", 9.0, -0.6, (4, 11), 1),
    "temperature_85c":     ("2g4", "85", "8 8", 9.0, -0.6, (5, 11), 1),
    "band_sense_5g2":      ("5g2", "-20", "8 8", 5.0, 0.0, (10, 8), 1),
    "refine_holds":        ("2g4", "-20", "4 11", 0.3, 0.0, (4, 11), 0),
    "refine_moves":        ("2g4", "-20", "4 11", -2.0, 0.0, (5, 11), 1),
}


def record(band, phase_error_deg, gain_ratio_db):
    rows = make_cases.iq_rows(10 ** (gain_ratio_db / 20), phase_error_deg, SENSE[band], 1, PER_PERIOD,
                              amp_i=0.01, ref=(AMP_REF, F_LO[band] + F_IF, 0.0))
    return make_cases.record_text(make_cases.NAMES_REF, rows)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def pick(folder, band, temp, at, record_name, table="steps.txt", out="pick"):
    command = [sys.executable, os.path.join(ROOT, "tools", "trim_pick.py"), "--table", table,
               "--band", band, "--temp", temp, "--at", *at.split(), "--out", out, record_name]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def pick_fields(path):
    return dict(line.split(" = ", 1) for line in open(path).read().splitlines())


def pins_text(var, bal, vdd=2.7):
    levels = [("vdd", vdd)] + [(f"va{bit}", vdd * (var >> bit & 1)) for bit in range(4)]
    levels += [(f"g{bit}", vdd * (bal >> bit & 1)) for bit in range(4)]
    return "".join(f"{name} {level:g}\n" for name, level in levels)


# ------------------------------------------------------------------------------
# Failing inputs
# ------------------------------------------------------------------------------
def failing_cases(table):
    lines = table.splitlines(keepends=True)
    garbled = table.replace("2g4 -20 var 3 ", "2g4 -20 var 3 1.2.3 ", 1)
    short = "".join(line for line in lines if not line.startswith("2g4 -20 bal 15 "))
    good = record("2g4", 9.0, -0.6)
    garbled_record = good.splitlines(keepends=True)
    garbled_record[40] = garbled_record[40].replace("e", "x", 1)
    # name: (table text or None, record text or None, temp, codes at)
    return {
        "missing_table":    (None, good, "-20", "8 8"),
        "garbled_table":    (garbled, good, "-20", "8 8"),
        "table_lacks_code": (short, good, "-20", "8 8"),
        "no_temperature":   (table, good, "27", "8 8"),
        "missing_record":   (table, None, "-20", "8 8"),
        "garbled_record":   (table, "".join(garbled_record), "-20", "8 8"),
        "bad_codes":        (table, good, "-20", "8"),
    }


# ------------------------------------------------------------------------------
# Mismatch post step
# ------------------------------------------------------------------------------
def post_folder(folder, table, wrong_pins=False):
    """A run folder of both bands: mid record, one trimmed record, no refinement."""
    write(os.path.join(folder, "steps.txt"), table)
    expected = {}
    for band, (phase, gain, codes, residual) in {"2g4": (9.0, -0.6, (4, 11), (-0.7, -0.04)),
                                                  "5g2": (5.0, 0.0, (10, 8), (0.2, 0.02))}.items():
        write(os.path.join(folder, f"rec_{band}.txt"), record(band, phase, gain))
        write(os.path.join(folder, f"pins_{band}_0.txt"), pins_text(8, 8))
        first = pick(folder, band, "-20", "8 8", f"rec_{band}.txt", out=f"pick_{band}_0")
        if first.returncode != 0:
            return None, first.stderr
        write(os.path.join(folder, f"rec_{band}_1.txt"), record(band, *residual))
        read = (8, 8) if wrong_pins and band == "5g2" else codes
        write(os.path.join(folder, f"pins_{band}_1.txt"), pins_text(*read))
        second = pick(folder, band, "-20", f"{codes[0]} {codes[1]}", f"rec_{band}_1.txt", out=f"pick_{band}_1")
        if second.returncode != 0:
            return None, second.stderr
        if pick_fields(os.path.join(folder, f"pick_{band}_1.txt"))["refine"] != "0":
            return None, f"{band}: the residual record asked for a refinement"
        expected[band] = make_cases.irr_db(10 ** (residual[1] / 20), residual[0])
    return expected, ""


def run_post(folder):
    return subprocess.run([sys.executable, "tools/post.py", "mismatch"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--scratch", required=True, help="folder for the tables and records")
    options = parser.parse_args()
    scratch = os.path.abspath(options.scratch)
    shutil.rmtree(scratch, ignore_errors=True)
    table = step_table()
    results = []

    # picks with known answers
    for name, (band, temp, at, phase, gain, codes, refine) in PICKS.items():
        folder = os.path.join(scratch, name)
        os.makedirs(folder)
        write(os.path.join(folder, "steps.txt"), table)
        write(os.path.join(folder, "rec.txt"), record(band, phase, gain))
        done = pick(folder, band, temp, at, "rec.txt")
        if done.returncode != 0:
            results.append((name, f"picker failed: {done.stderr.strip()}"))
            continue
        fields = pick_fields(os.path.join(folder, "pick.txt"))
        got = (int(fields["var_code"]), int(fields["bal_code"]), int(fields["refine"]))
        raw = open(os.path.join(folder, "pick.raw")).read()
        raw_values = [float(value) for value in raw.split("Values:")[1].split()[2:]]
        if got != (*codes, refine) or raw_values != [codes[0], codes[1], refine]:
            results.append((name, f"codes {got}, raw {raw_values}, expected {codes} refine {refine}"))
        elif abs(float(fields["phase_error_deg"]) - phase) > 0.01:
            results.append((name, f"measured phase error {fields['phase_error_deg']}, expected {phase}"))
        else:
            results.append((name, ""))

    # inputs that must fail and leave no pick behind
    for name, (table_text, record_text, temp, at) in failing_cases(table).items():
        folder = os.path.join(scratch, name)
        os.makedirs(folder)
        if table_text is not None:
            write(os.path.join(folder, "steps.txt"), table_text)
        if record_text is not None:
            write(os.path.join(folder, "rec.txt"), record_text)
        for stale in ("pick.raw", "pick.txt"):
            write(os.path.join(folder, stale), "stale\n")
        done = pick(folder, "2g4", temp, at, "rec.txt")
        left = [stale for stale in ("pick.raw", "pick.txt") if os.path.exists(os.path.join(folder, stale))]
        if done.returncode == 0 or "trim_pick: error:" not in done.stderr or left:
            results.append((name, f"exit {done.returncode}, left {left}, stderr '{done.stderr.strip()}'"))
        else:
            results.append((name, ""))

    # mismatch post step on a folder with a known answer, and with wrong code pins
    for name, wrong in (("post_after_trim", False), ("post_wrong_pins", True)):
        folder = os.path.join(scratch, name)
        os.makedirs(folder)
        expected, error = post_folder(folder, table, wrong)
        if expected is None:
            results.append((name, error))
            continue
        done = run_post(folder)
        figures = re.findall(r"(?m)^irr_after_trim_db = (\S+)$", done.stdout)
        if wrong:
            ok = done.returncode != 0 and "post: error:" in done.stderr
            results.append((name, "" if ok else f"exit {done.returncode}, figures {figures}"))
            continue
        wanted = [expected["2g4"], expected["5g2"]]
        if done.returncode != 0 or len(figures) != 2:
            results.append((name, f"exit {done.returncode}: {done.stderr.strip()}"))
        elif any(abs(float(value) - want) > IRR_TOLERANCE_DB for value, want in zip(figures, wanted)):
            results.append((name, f"irr_after_trim_db {figures}, expected {[f'{w:.3f}' for w in wanted]}"))
        else:
            results.append((name, ""))

    for name, problem in results:
        print(f"FAIL {name}: {problem}" if problem else f"pass {name}")
    failed = sum(bool(problem) for _, problem in results)
    print(f"trim cases: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
