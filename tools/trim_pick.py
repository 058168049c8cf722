#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_pick.py  Production trim codes from a measured IF record
# ------------------------------------------------------------------------------
"""Usage: trim_pick.py --table FILE --band 2g4|5g2 --temp C --at VAR BAL --out STEM RECORD

Measures RECORD, taken at codes VAR/BAL, with the project's irr and picks the
varactor and balun-current codes of that band from the step table at the
temperature C. Writes STEM.raw (ASCII raw file with var_code, bal_code and
refine, for ngspice's load) and STEM.txt (for the post step). refine is 1
when the picked codes differ from VAR/BAL. Any missing or unreadable input is
an error, and no output file is left behind.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402

CODES = 16
MID_CODE = 8
DACS = ("var", "bal")
BANDS = {"2g4": (1, 2.4e9), "5g2": (-1, 5.2e9)}
TEMP_TOLERANCE_C = 0.5
PICK_FIELDS = ("band", "temp_c", "at_var", "at_bal", "phase_error_deg", "gain_ratio_db", "irr_db",
               "var_code", "bal_code", "predicted_irr_db", "refine")


class PickError(Exception):
    pass


def image_rejection_db(gain_ratio_db, phase_error_deg):
    """Same law as irr_pkg, from the I/Q gain ratio and the phase error."""
    gain = 10 ** (gain_ratio_db / 20)
    half_sine = math.sin(math.radians(phase_error_deg) / 2) ** 2
    wanted = (1 + gain) ** 2 - 4 * gain * half_sine
    image = (1 - gain) ** 2 + 4 * gain * half_sine
    if image <= 0:
        return 300.0
    return 10 * math.log10(wanted / image)


# ------------------------------------------------------------------------------
# Step table
# ------------------------------------------------------------------------------
def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PickError(f"{where}: unparsed number '{text}'") from None
    if not math.isfinite(value):
        raise PickError(f"{where}: non-finite number '{text}'")
    return value


def read_table(path):
    """{(band, temp, dac): [(phase_error_deg, gain_ratio_db) for codes 0..15]}."""
    if not os.path.isfile(path):
        raise PickError(f"no step table {path}")
    entries = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            where = f"{path} line {number}"
            fields = text.split()
            if len(fields) != 7:
                raise PickError(f"{where}: {len(fields)} fields, expected 7")
            band, temp, dac, code = fields[0], finite(fields[1], where), fields[2], fields[3]
            if band not in BANDS or dac not in DACS:
                raise PickError(f"{where}: unknown band or DAC '{band} {dac}'")
            if not code.isdigit() or not 0 <= int(code) < CODES:
                raise PickError(f"{where}: bad code '{code}'")
            key = (band, temp, dac, int(code))
            if key in entries:
                raise PickError(f"{where}: {band} {temp:g} C {dac} code {code} repeats")
            entries[key] = (finite(fields[4], where), finite(fields[5], where))
    table = {}
    for band, temp, dac, _ in entries:
        table[(band, temp, dac)] = None
    for band, temp, dac in table:
        missing = [code for code in range(CODES) if (band, temp, dac, code) not in entries]
        if missing:
            raise PickError(f"{path}: {band} {temp:g} C {dac} lacks codes {missing}")
        table[(band, temp, dac)] = [entries[(band, temp, dac, code)] for code in range(CODES)]
    if not table:
        raise PickError(f"{path}: no entries")
    for band, temp, _ in list(table):
        for dac in DACS:
            if (band, temp, dac) not in table:
                raise PickError(f"{path}: {band} {temp:g} C has no {dac} sweep")
    return table


def steps_at(table, band, temp):
    """Phase and gain offsets of each code from the mid code, per DAC."""
    found = [key for key in table if key[0] == band and abs(key[1] - temp) <= TEMP_TOLERANCE_C]
    temps = sorted({key[1] for key in found})
    if len(temps) != 1:
        raise PickError(f"step table has no single {band} entry at {temp:g} C")
    steps = {}
    for dac in DACS:
        column = table[(band, temps[0], dac)]
        mid_phase, mid_gain = column[MID_CODE]
        steps[dac] = [(phase - mid_phase, gain - mid_gain) for phase, gain in column]
    return steps


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------
def pick(steps, phase_error_deg, gain_ratio_db, at_var, at_bal):
    """Best predicted code pair from a measurement at at_var/at_bal.

    Code steps add, each DAC's from the table with the other at the mid code.
    Ties go to the pair nearest the measured codes, then to the lower codes.
    """
    base_var, base_bal = steps["var"][at_var], steps["bal"][at_bal]
    best = None
    for var_code in range(CODES):
        for bal_code in range(CODES):
            step_var, step_bal = steps["var"][var_code], steps["bal"][bal_code]
            phase = phase_error_deg + step_var[0] - base_var[0] + step_bal[0] - base_bal[0]
            gain = gain_ratio_db + step_var[1] - base_var[1] + step_bal[1] - base_bal[1]
            predicted = image_rejection_db(gain, phase)
            rank = (-round(predicted, 9), abs(var_code - at_var) + abs(bal_code - at_bal), var_code, bal_code)
            if best is None or rank < best[0]:
                best = (rank, var_code, bal_code, predicted)
    return best[1], best[2], best[3]


def measure(record, band):
    if band not in BANDS:
        raise PickError(f"unknown band '{band}'")
    if not os.path.isfile(record):
        raise PickError(f"no record {record}")
    sense, f_lo = BANDS[band]
    # post.irr exits on a bad record, so its message is kept as ours
    try:
        return post.irr(record, sense, f_lo + post.F_IF)
    except SystemExit as error:
        raise PickError(str(error)) from None


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def write_raw(path, names, values):
    lines = ["Title: trim pick", "Date: none", "Plotname: pick", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:", "\t0\tpoint\tnotype"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names, 1)]
    lines += ["Values:", " 0\t0.0"] + [f"\t{value:.9g}" for value in values]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_pick(path):
    """Fields of a STEM.txt pick file, as written by main."""
    if not os.path.isfile(path):
        raise PickError(f"no pick file {path}")
    fields = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if not equals:
                raise PickError(f"{path}: unparsed line '{line.strip()}'")
            fields[name.strip()] = value.strip()
    if set(fields) != set(PICK_FIELDS):
        raise PickError(f"{path}: fields {sorted(fields)} differ from {list(PICK_FIELDS)}")
    return fields


def parse_codes(parts):
    if len(parts) != 2 or not all(part.isdigit() and 0 <= int(part) < CODES for part in parts):
        raise PickError(f"bad codes '{' '.join(parts)}', expected VAR BAL from 0 to {CODES - 1}")
    return int(parts[0]), int(parts[1])


def main():
    parser = argparse.ArgumentParser(description="trim codes from a measured IF record")
    parser.add_argument("--table", required=True)
    parser.add_argument("--band", required=True)
    parser.add_argument("--temp", required=True)
    parser.add_argument("--at", required=True, nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("record")
    arguments = parser.parse_args()
    band = arguments.band.lstrip("_")
    outputs = [arguments.out + ".raw", arguments.out + ".txt"]
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    try:
        temp = finite(arguments.temp, "--temp")
        at_var, at_bal = parse_codes(arguments.at)
        steps = steps_at(read_table(arguments.table), band, temp)
        figures = measure(arguments.record, band)
        var_code, bal_code, predicted = pick(steps, figures["phase_error_deg"], figures["gain_ratio_db"], at_var, at_bal)
    except PickError as error:
        sys.exit(f"trim_pick: error: {error}")
    refine = int((var_code, bal_code) != (at_var, at_bal))
    values = [band, f"{temp:g}", at_var, at_bal, f"{figures['phase_error_deg']:.6f}",
              f"{figures['gain_ratio_db']:.6f}", f"{figures['irr_db']:.4f}", var_code, bal_code,
              f"{predicted:.4f}", refine]
    with open(outputs[1], "w") as handle:
        handle.write("".join(f"{name} = {value}\n" for name, value in zip(PICK_FIELDS, values)))
    write_raw(outputs[0], ["var_code", "bal_code", "refine"], [var_code, bal_code, refine])
    print(f"trim pick {band} at {at_var}/{at_bal}: {figures['irr_db']:.2f} dB measured, "
          f"codes {var_code}/{bal_code} predicted {predicted:.2f} dB")


if __name__ == "__main__":
    main()
