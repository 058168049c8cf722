#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  Generates every irr record and expected.csv here
# ------------------------------------------------------------------------------
"""Writes the irr test records in ngspice wrdata layout and their table.

Run it again after changing a case, and commit its output with it.
"""

import argparse
import csv
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))

FIF = 20e6
NAMES_IQ = ["time", "v(out_i)", "v(out_q)"]
NAMES_REF = NAMES_IQ + ["v(rf_in)"]

# Default tolerances
GAIN_TOL_DB = 0.01
PHASE_TOL_DEG = 0.01
IRR_TOL_DB = 0.01
AMP_TOL_REL = 1e-4

TABLE_FIELDS = [
    "name", "record", "args", "result",
    "amp_i", "amp_q", "gain_ratio_db", "phase_error_deg", "irr_db", "amp_ref",
    "amp_tol_rel", "gain_tol_db", "phase_tol_deg", "irr_tol_db", "error_text",
]


# ------------------------------------------------------------------------------
# Signal model
# ------------------------------------------------------------------------------
def irr_db(gain_ratio, phase_error_deg):
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    return 10 * math.log10(wanted / image)


def wrap_degrees(angle):
    wrapped = math.fmod(angle, 360.0)
    if wrapped > 180.0:
        wrapped -= 360.0
    if wrapped <= -180.0:
        wrapped += 360.0
    return wrapped


def iq_rows(gain_ratio, phase_error_deg, sense, periods, per_period,
            fif=FIF, amp_i=0.25, start_deg=17.0, t0=0.0, closing_sample=True,
            offsets=(0.0, 0.0), harmonics=(0.0, 0.0), ref=None):
    """Rows of (time, i, q[, ref]).

    Q sits sense * (90 + phase error) degrees behind I. closing_sample adds the
    sample one whole record after the first, as ngspice's linearize does.
    harmonics are the 2nd and 3rd harmonic as fractions of each amplitude.
    ref is (amplitude, frequency, offset) for a fourth column.
    """
    step = 1.0 / (fif * per_period)
    count = periods * per_period + (1 if closing_sample else 0)
    amp_q = gain_ratio * amp_i
    phase_i = math.radians(start_deg)
    phase_q = phase_i - sense * math.radians(90.0 + phase_error_deg)
    rows = []
    for k in range(count):
        t = t0 + k * step
        w = 2 * math.pi * fif * (t - t0)
        i = offsets[0] + amp_i * (math.cos(w + phase_i)
                                  + harmonics[0] * math.cos(2 * (w + phase_i))
                                  + harmonics[1] * math.cos(3 * (w + phase_i)))
        q = offsets[1] + amp_q * (math.cos(w + phase_q)
                                  + harmonics[0] * math.cos(2 * (w + phase_q) + 0.4)
                                  + harmonics[1] * math.cos(3 * (w + phase_q) - 1.1))
        row = [t, i, q]
        if ref is not None:
            amplitude, frequency, offset = ref
            row.append(offset + amplitude * math.sin(2 * math.pi * frequency * t + 0.3))
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# wrdata layout
# ------------------------------------------------------------------------------
def header_line(names):
    return " " + "".join(name.ljust(16) for name in names)[:-1] + "\n"


def row_line(values):
    return "".join("% .8e " % value for value in values) + "\n"


def record_text(names, rows):
    return header_line(names) + "".join(row_line(row) for row in rows)


def swap_iq(rows):
    return [[row[0], row[2], row[1]] + row[3:] for row in rows]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def measured(name, record, args, gain_ratio, phase_error_deg, amp_i=0.25,
             swapped=False, amp_ref=None, irr_expected=None, irr_tol=IRR_TOL_DB):
    amp_q = gain_ratio * amp_i
    gain_db = 20 * math.log10(gain_ratio)
    phase = phase_error_deg
    irr = irr_db(gain_ratio, phase_error_deg)
    if swapped:
        amp_i, amp_q = amp_q, amp_i
        gain_db = -gain_db
        phase = wrap_degrees(-phase_error_deg - 180.0)
        irr = -irr
    if irr_expected is not None:
        irr = irr_expected
    return {
        "name": name, "record": record, "args": args, "result": "ok",
        "amp_i": "%.9g" % amp_i, "amp_q": "%.9g" % amp_q,
        "gain_ratio_db": "%.9g" % gain_db, "phase_error_deg": "%.9g" % phase,
        "irr_db": "%.9g" % irr,
        "amp_ref": "" if amp_ref is None else "%.9g" % amp_ref,
        "amp_tol_rel": "%g" % AMP_TOL_REL, "gain_tol_db": "%g" % GAIN_TOL_DB,
        "phase_tol_deg": "%g" % PHASE_TOL_DEG, "irr_tol_db": "%g" % irr_tol,
        "error_text": "",
    }


def imbalance(name, gain_ratio, phase_error_deg):
    """A known imbalance given on the command line, with no record."""
    row = measured(name, "", "+gain_ratio_db=%.9g +phase_error_deg=%.9g"
                   % (20 * math.log10(gain_ratio), phase_error_deg), gain_ratio, phase_error_deg)
    row.update(amp_i="", amp_q="", amp_tol_rel="")
    return row


def failing(name, record, args, error_text):
    row = dict.fromkeys(TABLE_FIELDS, "")
    row.update(name=name, record=record, args=args, result="error", error_text=error_text)
    return row


def build_cases():
    records = {}
    table = []
    usual = "+fif=20e6 +sense=1"
    mixer = dict(offsets=(0.012, -0.008), harmonics=(0.03, 0.01))

    # Known imbalances, both signs of each
    for label, gain_ratio, phase in [("1p2_phase_p3", 1.2, 3.0),
                                     ("1p2_phase_m3", 1.2, -3.0),
                                     ("0p8_phase_m5", 0.8, -5.0),
                                     ("0p8_phase_p5", 0.8, 5.0)]:
        record = "gain_%s.txt" % label
        records[record] = record_text(NAMES_IQ, iq_rows(gain_ratio, phase, 1, 1, 200, **mixer))
        table.append(measured("gain_" + label, record, usual, gain_ratio, phase))

    # I and Q swapped
    rows = iq_rows(1.2, 3.0, 1, 1, 200, **mixer)
    records["swapped_gain_1p2_phase_p3.txt"] = record_text(NAMES_IQ, swap_iq(rows))
    table.append(measured("swapped_gain_1p2_phase_p3", "swapped_gain_1p2_phase_p3.txt",
                          usual, 1.2, 3.0, swapped=True))

    # 5.2 GHz band before the IF amplifiers, Q leading I
    band = "+fif=20e6 +sense=-1"
    rows = iq_rows(1.0, 2.0, -1, 2, 100, start_deg=-41.0, **mixer)
    records["band_5g2_phase_2.txt"] = record_text(NAMES_IQ, rows)
    records["band_5g2_phase_2_swapped.txt"] = record_text(NAMES_IQ, swap_iq(rows))
    table.append(measured("band_5g2_phase_2", "band_5g2_phase_2.txt", band, 1.0, 2.0,
                          irr_expected=35.2, irr_tol=0.05))
    table.append(measured("band_5g2_phase_2_swapped", "band_5g2_phase_2_swapped.txt", band,
                          1.0, 2.0, swapped=True, irr_expected=-35.2, irr_tol=0.05))
    records["band_5g2_gain_0p9_phase_m4.txt"] = record_text(
        NAMES_IQ, iq_rows(0.9, -4.0, -1, 1, 128, start_deg=200.0))
    table.append(measured("band_5g2_gain_0p9_phase_m4", "band_5g2_gain_0p9_phase_m4.txt",
                          band, 0.9, -4.0))

    # Reference column on a whole and an odd number of RF cycles
    rows = iq_rows(0.95, 1.0, 1, 1, 1250, ref=(0.0316, 2.42e9, 0.86))
    records["reference_2g42.txt"] = record_text(NAMES_REF, rows)
    table.append(measured("reference_2g42", "reference_2g42.txt", usual + " +fref=2.42e9",
                          0.95, 1.0, amp_ref=0.0316))
    rows = iq_rows(1.1, -2.0, 1, 1, 1250, t0=137.5e-9, ref=(0.0125, 2.437e9, 0.0))
    records["reference_offgrid.txt"] = record_text(NAMES_REF, rows)
    table.append(measured("reference_offgrid", "reference_offgrid.txt", usual + " +fref=2.437e9",
                          1.1, -2.0, amp_ref=0.0125))

    # Several periods, another IF, the least dense record
    records["periods_2.txt"] = record_text(
        NAMES_IQ, iq_rows(1.05, -2.5, 1, 2, 40, fif=10e6, closing_sample=False, **mixer))
    table.append(measured("periods_2", "periods_2.txt", "+fif=10e6 +sense=1", 1.05, -2.5))
    records["periods_3.txt"] = record_text(NAMES_IQ, iq_rows(0.93, 6.0, 1, 3, 64, **mixer))
    table.append(measured("periods_3", "periods_3.txt", usual, 0.93, 6.0))
    records["samples_16.txt"] = record_text(
        NAMES_IQ, iq_rows(1.1, 4.0, 1, 1, 16, closing_sample=False))
    table.append(measured("samples_16", "samples_16.txt", usual, 1.1, 4.0))

    # Broken records
    good = iq_rows(1.2, 3.0, 1, 1, 100)
    table.append(failing("missing_file", "absent.txt", usual, "cannot open"))
    records["empty.txt"] = ""
    table.append(failing("empty_file", "empty.txt", usual, "empty record"))
    records["header_only.txt"] = header_line(NAMES_IQ)
    table.append(failing("header_only", "header_only.txt", usual, "header only"))
    records["no_header.txt"] = "".join(row_line(row) for row in good)
    table.append(failing("no_header", "no_header.txt", usual, "header"))
    records["short_half_period.txt"] = record_text(NAMES_IQ, good[:50])
    table.append(failing("short_half_period", "short_half_period.txt", usual,
                         "shorter than one IF period"))
    records["partial_period.txt"] = record_text(NAMES_IQ, iq_rows(1.2, 3.0, 1, 3, 50)[:76])
    table.append(failing("partial_period", "partial_period.txt", usual,
                         "not a whole number of IF periods"))
    records["samples_15.txt"] = record_text(
        NAMES_IQ, iq_rows(1.1, 4.0, 1, 1, 15, closing_sample=False))
    table.append(failing("samples_15", "samples_15.txt", usual, "fewer than 16 samples"))

    lines = record_text(NAMES_IQ, good).splitlines(keepends=True)
    garbled = list(lines)
    garbled[31] = garbled[31].rstrip()[:-1] + "l \n"
    records["garbled_line.txt"] = "".join(garbled)
    table.append(failing("garbled_line", "garbled_line.txt", usual, "line 32: unparsed"))
    with_nan = list(lines)
    with_nan[41] = row_line(good[40][:1])[:-1] + "%15s " % "nan" + row_line(good[40][2:])
    records["nan_value.txt"] = "".join(with_nan)
    table.append(failing("nan_value", "nan_value.txt", usual, "line 42: non-finite"))
    with_inf = list(lines)
    with_inf[61] = row_line(good[60][:2])[:-1] + "%15s \n" % "-inf"
    records["inf_value.txt"] = "".join(with_inf)
    table.append(failing("inf_value", "inf_value.txt", usual, "line 62: non-finite"))
    short_row = list(lines)
    short_row[12] = row_line(good[11][:2])
    records["short_row.txt"] = "".join(short_row)
    table.append(failing("short_row", "short_row.txt", usual, "line 13: 2 value(s), expected 3"))

    # Raw simulator steps, before linearize
    stretched = []
    for k, row in enumerate(good):
        stretch = 0.6e-9 * min(max(k - 40, 0), 10) / 10
        stretched.append([row[0] + stretch] + row[1:])
    records["non_uniform_step.txt"] = record_text(NAMES_IQ, stretched)
    table.append(failing("non_uniform_step", "non_uniform_step.txt", usual, "not uniform"))

    records["two_columns.txt"] = record_text(NAMES_IQ[:2], [row[:2] for row in good])
    table.append(failing("two_columns", "two_columns.txt", usual, "2 column(s)"))
    records["no_singlescale.txt"] = record_text(
        ["time", "v(out_i)", "time", "v(out_q)"], [[row[0], row[1], row[0], row[2]] for row in good])
    table.append(failing("no_singlescale", "no_singlescale.txt", usual + " +fref=2.42e9",
                         "wr_singlescale"))
    flat_q = [[row[0], row[1], 0.35] for row in good]
    records["no_q_tone.txt"] = record_text(NAMES_IQ, flat_q)
    table.append(failing("no_q_tone", "no_q_tone.txt", usual, "no tone at the IF"))

    # Bad arguments
    table.append(failing("bad_sense", "gain_1p2_phase_p3.txt", "+fif=20e6 +sense=2", "bad +sense"))
    table.append(failing("zero_sense", "gain_1p2_phase_p3.txt", "+fif=20e6 +sense=0", "bad +sense"))
    table.append(failing("bad_fif", "gain_1p2_phase_p3.txt", "+fif=20MHz +sense=1", "bad +fif"))
    table.append(failing("negative_fif", "gain_1p2_phase_p3.txt", "+fif=-20e6 +sense=1",
                         "bad +fif"))
    table.append(failing("missing_fif", "gain_1p2_phase_p3.txt", "+sense=1", "missing +fif"))
    table.append(failing("missing_sense", "gain_1p2_phase_p3.txt", "+fif=20e6", "missing +sense"))
    table.append(failing("missing_rec", "", usual, "missing +rec"))
    table.append(failing("wrong_fif", "gain_1p2_phase_p3.txt", "+fif=30e6 +sense=1",
                         "not a whole number of IF periods"))
    table.append(failing("fref_without_column", "gain_1p2_phase_p3.txt", usual + " +fref=2.42e9",
                         "no reference column"))
    table.append(failing("column_without_fref", "reference_2g42.txt", usual, "no +fref"))
    table.append(failing("fref_aliased", "reference_2g42.txt", usual + " +fref=15e9",
                         "below half the sample rate"))

    # imbalance given directly, both signs of each error
    table.append(imbalance("imbalance_gain_1p2_phase_p3", 1.2, 3.0))
    table.append(imbalance("imbalance_gain_0p8_phase_m5", 0.8, -5.0))
    table.append(imbalance("imbalance_gain_1p01_phase_p0p5", 1.01, 0.5))
    table.append(failing("imbalance_missing_phase", "", "+gain_ratio_db=0.5", "missing +phase_error_deg"))
    table.append(failing("imbalance_missing_gain", "", "+phase_error_deg=2", "missing +gain_ratio_db"))
    table.append(failing("imbalance_garbled", "", "+gain_ratio_db=0.5 +phase_error_deg=2x",
                         "bad +phase_error_deg"))
    table.append(failing("imbalance_with_record", "gain_1p2_phase_p3.txt",
                         "+gain_ratio_db=0.5 +phase_error_deg=2", "+rec cannot go"))
    return records, table


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_cases(folder):
    records, table = build_cases()
    os.makedirs(folder, exist_ok=True)
    for name, text in sorted(records.items()):
        with open(os.path.join(folder, name), "w", newline="\n") as handle:
            handle.write(text)
    with open(os.path.join(folder, "expected.csv"), "w", newline="\n") as handle:
        handle.write("# Generated by make_cases.py together with the records named here."
                     " Edit the script rather than this table.\n")
        writer = csv.DictWriter(handle, fieldnames=TABLE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    return sorted(records) + ["expected.csv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=HERE, help="folder to write (default: this one)")
    options = parser.parse_args()
    for name in write_cases(options.out):
        print(os.path.join(options.out, name))


if __name__ == "__main__":
    main()
