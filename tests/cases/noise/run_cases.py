#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Known-answer cases for the noise bench
# ------------------------------------------------------------------------------
"""Runs benches/noise.sp with an ideal mixer of known noise figure in place
of the front, reads the result with tools/noise.py and compares both bands
and both outputs with the answer. Damaged result files must fail.

With a transconductance g, an output resistor R, a 50 ohm termination and a
switching law of the fundamental plus c3 of the third harmonic at a
normalised LO of a, the termination and R at T and the source at T0 = 290 K,
the double-sideband noise figure is
(1 + c3^2) (1 + T/T0) + 0.16 (T/T0) / (R g^2 a^2).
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
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.dont_write_bytecode = True
import noise  # noqa: E402

TOLERANCE_DB = 0.2
LO_AT_BASES = 0.316228
T_DECK = 300.15

# name: (g, R, a0, c3)
CASES = {
    "matched":        (0.02, 1000.0, LO_AT_BASES, 0.0),
    "low_gain_lo":    (0.01, 2000.0, 2 * LO_AT_BASES, 0.0),
    "third_harmonic": (0.02, 1000.0, LO_AT_BASES, 1 / 3),
}
FRONT = re.compile(r"^\.include\s+benches/noise_front\.inc\s*$")


def expected_db(g, resistance, a0, c3):
    level = LO_AT_BASES / a0
    ratio = T_DECK / noise.T_SOURCE
    return 10 * math.log10((1 + c3 ** 2) * (1 + ratio) + 0.16 * ratio / (resistance * g ** 2 * level ** 2))


def deck(folder, g, resistance, a0, c3):
    with open(os.path.join(HERE, "mixer.inc")) as handle:
        mixer = handle.read()
    for name, value in (("mix_g", g), ("mix_ro", resistance), ("mix_a0", a0), ("mix_c3", c3)):
        mixer, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value!r}",
                               mixer, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"run_cases: mixer.inc has no single .param {name}")
    with open(os.path.join(folder, "mixer.inc"), "w") as handle:
        handle.write(mixer)
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        lines = handle.readlines()
    hits = [k for k, line in enumerate(lines) if FRONT.match(line)]
    if len(hits) != 1:
        raise SystemExit("run_cases: benches/noise.sp has no single front include")
    lines[hits[0]] = ".include mixer.inc\n"
    lines[1:1] = [".temp 27\n", ".param vdd = 3.0\n"]
    with open(os.path.join(folder, "case.sp"), "w") as handle:
        handle.writelines(lines)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")


def simulate(folder, ngspice):
    with open(os.path.join(folder, "case.log"), "w") as handle:
        result = subprocess.run([ngspice, "-b", "case.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "case.log")) as handle:
        bad = [line for line in handle if re.search(r"^\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise noise.NoiseError(f"ngspice failed in {folder}: {bad[0].strip() if bad else result.returncode}")


def damaged(source, folder):
    """Copies of one band's file that the reader must refuse."""
    with open(source) as handle:
        lines = handle.readlines()
    cases = {
        "missing_phase": [line for line in lines if not line.startswith("phase 15 2 band")],
        "garbled_value": [line.replace("E-", "X-", 1) if line.startswith("phase 3 0 if") else line
                          for line in lines],
        "repeated_line": lines + [lines[-1]],
        "unknown_line":  lines + ["gain 1.0\n"],
        "nan_value":     [re.sub(r" \S+$", " nan", line) if line.startswith("lo_amp") else line
                          for line in lines],
        "empty":         [],
    }
    for name, text in cases.items():
        path = os.path.join(folder, f"{name}.txt")
        with open(path, "w") as handle:
            handle.writelines(text)
        yield name, path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--scratch", required=True, help="folder for the runs")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args()
    passed = failed = 0
    first = None
    for name, (g, resistance, a0, c3) in CASES.items():
        folder = os.path.abspath(os.path.join(options.scratch, name))
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        deck(folder, g, resistance, a0, c3)
        wanted = expected_db(g, resistance, a0, c3)
        try:
            simulate(folder, options.ngspice)
            for band in noise.BANDS:
                path = os.path.join(folder, f"noise_{band}.txt")
                first = first or path
                for channel, values in noise.figures(path).items():
                    error = values["nf_db"] - wanted
                    ok = abs(error) <= TOLERANCE_DB
                    passed, failed = passed + ok, failed + (not ok)
                    print(f"{'PASS' if ok else 'FAIL'} {name} {band} {channel}: "
                          f"{values['nf_db']:.3f} dB, expected {wanted:.3f} dB")
        except noise.NoiseError as error:
            failed += 1
            print(f"FAIL {name}: {error}")
    if first:
        for name, path in damaged(first, os.path.join(options.scratch, "matched")):
            try:
                noise.figures(path)
                failed += 1
                print(f"FAIL {name}: read without error")
            except noise.NoiseError:
                passed += 1
                print(f"PASS {name}: refused")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
