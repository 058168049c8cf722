#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Gain-change cases for the compression post step
# ------------------------------------------------------------------------------
"""Writes I/Q records of known gain at -40 and -20 dBm, runs the compression
post step of tools/post.py on each case and compares gain_change_db.

The change is unsigned, so a gain drop must give a positive figure as large as
the drop, and an expansion the same.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "irr"))
sys.dont_write_bytecode = True
import make_cases  # noqa: E402

F_REF = 2.42e9
AMP_REF = 0.01
TOLERANCE_DB = 0.01

# name: (gain I, gain Q) at -40 dBm, (gain I, gain Q) at -20 dBm, expected change
CASES = {
    "compressed_4db":   ((18.0, 18.0), (14.0, 14.0), 4.0),
    "expanded_0p5db":   ((18.0, 18.0), (18.5, 18.5), 0.5),
    "i_down_q_up":      ((17.0, 17.4), (16.7, 18.6), 1.2),
    "q_down_2db":       ((17.2, 17.0), (17.2, 15.0), 2.0),
    "flat":             ((16.0, 16.1), (16.0, 16.1), 0.0),
}
FIGURE_LINE = re.compile(r"^gain_change_db = (\S+)$")


def record(gains):
    amp_i = AMP_REF * 10 ** (gains[0] / 20)
    ratio = 10 ** ((gains[1] - gains[0]) / 20)
    rows = make_cases.iq_rows(ratio, 0.0, 1, 1, 1250, amp_i=amp_i,
                              ref=(AMP_REF, F_REF, 0.0))
    return make_cases.record_text(make_cases.NAMES_REF, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--scratch", required=True, help="folder for the records")
    options = parser.parse_args()
    root = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
    passed = failed = 0
    for name, (small, large, wanted) in CASES.items():
        folder = os.path.abspath(os.path.join(options.scratch, name))
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        for level, gains in (("-40", small), ("-20", large)):
            with open(os.path.join(folder, f"rec_{level}.txt"), "w") as handle:
                handle.write(record(gains))
        result = subprocess.run([sys.executable, "tools/post.py", "compression"], cwd=root,
                                env=dict(os.environ, SIGNOFF_DIR=folder),
                                capture_output=True, text=True)
        found = [FIGURE_LINE.match(line) for line in result.stdout.splitlines()]
        found = [match.group(1) for match in found if match]
        if result.returncode != 0 or len(found) != 1:
            print(f"FAIL {name}: post step gave no gain_change_db: {result.stderr.strip()}")
            failed += 1
            continue
        value = float(found[0])
        if abs(value - wanted) > TOLERANCE_DB:
            print(f"FAIL {name}: gain_change_db {value:.4f}, expected {wanted:.4f}")
            failed += 1
        else:
            print(f"pass {name}: gain_change_db {value:.4f}")
            passed += 1
    print(f"compression cases: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
