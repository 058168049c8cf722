#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Runs the model, trim search and quad-law cases
# ------------------------------------------------------------------------------
"""Checks the compiled trim search, quad-law probe and waveform bench."""

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BANDS = ("2g4", "5g2")
NODES = (0, 8, 15)
QUANTITIES = ("amp_i_mv", "amp_q_mv", "phase_err_deg")
FIGURE_LINE = re.compile(r"^([\w.]+) = (\S+)$")
CG_RF_DBM = -40.0
IRR_LIMIT_DB = 300.0


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------
# Written from the equations apart from the SystemVerilog. The quad law comes
# from the pole expansion of tanh rather than a quadrature:
#   k = (4/x) sum_n (1 - a_n / sqrt(a_n^2 + x^2)), a_n = (n - 1/2) pi,
# x = A / 2Vq, with the tail past 400 terms summed as an integral.
def quad_law(amp_mv, vq_mv, terms=400):
    x = amp_mv / (2.0 * vq_mv)
    total = 0.0
    for n in range(terms, 0, -1):
        a = (n - 0.5) * math.pi
        r = math.hypot(a, x)
        total += x * x / (r * (r + a))
    u = terms * math.pi
    r = math.hypot(u, x)
    total += x * x / (r + u) / math.pi - math.pi * x * x / r ** 3 / 24.0
    return 4.0 / x * total


def image_rejection_db(gain_ratio, phase_err_deg):
    c = math.cos(math.radians(phase_err_deg))
    wanted = 1.0 + 2.0 * gain_ratio * c + gain_ratio ** 2
    image = 1.0 - 2.0 * gain_ratio * c + gain_ratio ** 2
    if image <= wanted * 10.0 ** (-IRR_LIMIT_DB / 10.0):
        return IRR_LIMIT_DB
    return 10.0 * math.log10(wanted / image)


def db(ratio):
    return 20.0 * math.log10(ratio)


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if fields:
                name, text = fields
                values[name] = text if name == "corner" else float(text)
    return values


class Reference:
    def __init__(self, path):
        self.values = read_params(path)

    def value(self, band, name):
        return self.values["%s.%s" % (band, name)]

    def node(self, band, quantity, var_node, bal_node):
        return self.value(band, "lo.%d.%d.%s" % (var_node, bal_node, quantity))

    def grid(self, band, quantity, var_code, bal_code):
        def weight(node, code):
            others = [m for m in NODES if m != node]
            return ((code - others[0]) * (code - others[1])
                    / ((node - others[0]) * (node - others[1])))
        if var_code in NODES and bal_code in NODES:
            return self.node(band, quantity, var_code, bal_code)
        return sum(weight(v, var_code) * weight(a, bal_code) * self.node(band, quantity, v, a)
                   for v in NODES for a in NODES)

    def drive(self, band, quantity, var_code, bal_code, lo_dbm):
        mid = self.node(band, quantity, 8, 8)
        if lo_dbm < 0:
            shift = (mid - self.value(band, "lo_power.m3." + quantity)) * lo_dbm / 3.0
        else:
            shift = (self.value(band, "lo_power.p3." + quantity) - mid) * lo_dbm / 3.0
        return self.grid(band, quantity, var_code, bal_code) + shift

    def outputs(self, band, amp_i, amp_q, phase, rf_dbm=CG_RF_DBM):
        vq = self.value(band, "quad.vq_mv")
        amp_i0 = self.node(band, "amp_i_mv", 8, 8)
        amp_q0 = self.node(band, "amp_q_mv", 8, 8)
        sense = -1.0 if band == "5g2" else 1.0
        gain_db = (self.value(band, "front.gain_ratio_db")
                   + db(quad_law(amp_q, vq) / quad_law(amp_i, vq))
                   - db(quad_law(amp_q0, vq) / quad_law(amp_i0, vq))
                   + self.value(band, "if.gain_q_db") - self.value(band, "if.gain_i_db"))
        phase_deg = (sense * (self.value(band, "front.phase_err_deg") + phase
                              - self.node(band, "phase_err_deg", 8, 8))
                     + self.value(band, "if.phase_diff_deg"))
        rf_v2 = 2.0 * 50.0 * 1e-3 * 10.0 ** (rf_dbm / 10.0)
        compression = db(1.0 + self.values["mix.compression_per_v2"] * rf_v2)
        cg_i = (self.value(band, "front.cg_i_db") + db(quad_law(amp_i, vq) / quad_law(amp_i0, vq))
                + self.value(band, "if.gain_i_db") + compression)
        cg_q = (self.value(band, "front.cg_q_db") + db(quad_law(amp_q, vq) / quad_law(amp_q0, vq))
                + self.value(band, "if.gain_q_db") + compression)
        return {"irr": image_rejection_db(10.0 ** (gain_db / 20.0), phase_deg),
                "phase": phase_deg, "gain": gain_db, "cg": min(cg_i, cg_q), "cg_i": cg_i,
                "amp_i_v": math.sqrt(rf_v2) * 10.0 ** (cg_i / 20.0)}

    def at_codes(self, band, var_code, bal_code, lo_dbm=0.0, rf_dbm=CG_RF_DBM):
        return self.outputs(band, *[self.drive(band, q, var_code, bal_code, lo_dbm)
                                    for q in QUANTITIES], rf_dbm=rf_dbm)

    def search(self, band):
        scores = [(self.at_codes(band, v, a)["irr"], -16 * v - a) for v in range(16) for a in range(16)]
        scores.sort(reverse=True)
        best, runner_up = scores[0], scores[1]
        code = -best[1]
        return code // 16, code % 16, best[0] - runner_up[0]


# ------------------------------------------------------------------------------
# Running the programs
# ------------------------------------------------------------------------------
class Programs:
    def __init__(self, options):
        self.vvp = options.vvp
        self.trim_search = options.trim_search
        self.probe = options.probe
        self.testbench = options.testbench
        self.scratch = options.scratch

    def run(self, design, args):
        try:
            result = subprocess.run([self.vvp, "-n", design] + args, capture_output=True,
                                    text=True, cwd=HERE, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            return None, "", "cannot run %s: %s" % (design, error)
        return result.returncode, result.stdout, result.stderr

    def scratch_path(self, name):
        return os.path.join(self.scratch, name)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError("unexpected output line %r" % line)
        if match.group(1) in figures:
            raise ValueError("%s printed twice" % match.group(1))
        figures[match.group(1)] = float(match.group(2))
    return figures


def run_figures(programs, design, args):
    """Figures of a successful run, or a problem text."""
    code, stdout, stderr = programs.run(design, args)
    if code != 0:
        return None, "exit code %s: %s" % (code, stderr.strip())
    try:
        return parse_figures(stdout), ""
    except ValueError as error:
        return None, str(error)


class Checks:
    """Collects the problems of one case."""

    def __init__(self):
        self.problems = []

    def near(self, name, got, wanted, tolerance):
        if got is None or not math.isfinite(got) or abs(got - wanted) > tolerance:
            self.problems.append("%s = %r, expected %.9g +- %g" % (name, got, wanted, tolerance))

    def equal(self, name, got, wanted):
        if got != wanted:
            self.problems.append("%s = %r, expected %r" % (name, got, wanted))

    def above(self, name, got, floor):
        if got is None or not got > floor:
            self.problems.append("%s = %r, expected above %g" % (name, got, floor))

    def figure(self, figures, name, wanted, tolerance):
        self.near(name, figures.get(name), wanted, tolerance)

    def fail(self, text):
        self.problems.append(text)

    def text(self):
        return "; ".join(self.problems[:6]) + (" (+%d more)" % (len(self.problems) - 6)
                                                 if len(self.problems) > 6 else "")


def read_rows(path, fields):
    with open(path) as handle:
        rows = [line.split() for line in handle]
    for row in rows:
        if len(row) != fields:
            raise ValueError("%s: line %r has %d fields, expected %d"
                             % (os.path.basename(path), " ".join(row), len(row), fields))
    return rows


# ------------------------------------------------------------------------------
# Quad law
# ------------------------------------------------------------------------------
def probe_case(programs, amp_mv, vq_mv, wanted, relative):
    figures, problem = run_figures(programs, programs.probe,
                                   ["+amp_mv=%r" % amp_mv, "+vq_mv=%r" % vq_mv])
    if problem:
        return problem
    checks = Checks()
    checks.near("k", figures.get("k"), wanted, relative * abs(wanted))
    return checks.text()


def quad_law_cases():
    return [
        ("quad law small-signal A/2Vq = 1e-4", 0.02, 100.0, 1e-4, 1e-6),
        ("quad law hard switching A/2Vq = 1e4", 2000.0, 0.1, 4.0 / math.pi, 1e-5),
        ("quad law mid A/2Vq = 1", 80.0, 40.0, quad_law(80.0, 40.0), 1e-9),
        ("quad law mid A/2Vq = 2.3", 92.0, 20.0, quad_law(92.0, 20.0), 1e-9),
    ]


# ------------------------------------------------------------------------------
# Planted optimum
# ------------------------------------------------------------------------------
# Hand-derived answers for planted.txt. Vq = 1e5 mV keeps k(A) linear to
# 1e-8, so amplitude ratios stand for k ratios.
def compression_db(c3, rf_dbm):
    return db(1.0 + c3 * 2.0 * 50.0 * 1e-3 * 10.0 ** (rf_dbm / 10.0))


PLANTED = {
    "2g4": {
        "var_code": 3, "bal_code": 12,
        "model_irr_mid_db": image_rejection_db(0.9, 5.0),
        "model_irr_lo_m3_db": image_rejection_db(74.0 / 70.0, 1.5),
        "model_irr_lo_p3_db": image_rejection_db(83.0 / 85.0, -1.0),
        "model_cg_db": -11.5 + db(80.0 / 72.0) + 12.25 + compression_db(-20.0, CG_RF_DBM),
        "bandwidth_lo_hz": 2.35e9, "bandwidth_hi_hz": 2.45e9,
    },
    "5g2": {
        "var_code": 12, "bal_code": 3,
        "model_irr_mid_db": image_rejection_db(1.125, 4.0),
        "model_irr_lo_m3_db": image_rejection_db(74.0 / 76.0, -2.0),
        "model_irr_lo_p3_db": image_rejection_db(85.0 / 83.0, 1.0),
        "model_cg_db": 1.0 + compression_db(-20.0, CG_RF_DBM),
        "bandwidth_lo_hz": 5.10e9, "bandwidth_hi_hz": 5.30e9,
    },
}

# frequency, pe_out and g_out along the sweep at the planted codes
PLANTED_SWEEP = [
    ("2g4", 2.30e9, -5.0, 0.0), ("2g4", 2.35e9, -2.0, 0.0), ("2g4", 2.40e9, 0.0, 0.0),
    ("2g4", 2.45e9, 1.5, db(80.5 / 80.0)), ("2g4", 2.50e9, 4.0, 0.0), ("2g4", 2.55e9, 0.0, 0.0),
    ("5g2", 5.00e9, -6.0, 0.0), ("5g2", 5.10e9, 2.5, 0.0), ("5g2", 5.15e9, 1.0, db(79.0 / 80.0)),
    ("5g2", 5.25e9, -1.0, db(81.0 / 80.0)), ("5g2", 5.30e9, -3.0, 0.0), ("5g2", 5.40e9, -4.5, 0.0),
]


def planted_map_row(band, var_code, bal_code):
    """pe_out and g_out by hand, over every code."""
    if band == "2g4":
        return var_code - 3.0, db((80.0 + 2.0 * (bal_code - 12)) / 80.0)
    return 12.0 - var_code, db((80.0 + 2.0 * (bal_code - 3)) / 80.0)


def planted_case(programs):
    map_path = programs.scratch_path("planted.map.txt")
    sweep_path = programs.scratch_path("planted.sweep.txt")
    for path in (map_path, sweep_path):
        if os.path.exists(path):
            os.remove(path)
    figures, problem = run_figures(programs, programs.trim_search,
                                   ["+model_params=planted.txt", "+map=" + map_path,
                                    "+sweep=" + sweep_path])
    if problem:
        return {"planted search": problem}
    results = {}

    # figures
    checks = Checks()
    for band, wanted in PLANTED.items():
        for name in ("var_code", "bal_code"):
            checks.equal(band + "." + name, figures.get(band + "." + name), wanted[name])
        checks.above(band + ".model_irr_db", figures.get(band + ".model_irr_db"), 120.0)
        checks.figure(figures, band + ".model_phase_err_deg", 0.0, 1e-9)
        checks.figure(figures, band + ".model_gain_ratio_db", 0.0, 1e-6)
        checks.figure(figures, band + ".model_cg_db", wanted["model_cg_db"], 1e-5)
        checks.figure(figures, band + ".model_irr_mid_db", wanted["model_irr_mid_db"], 1e-5)
    if len(figures) != 22:
        checks.fail("%d figures printed, expected 22" % len(figures))
    results["planted search at V=3 A=12 and V=12 A=3"] = checks.text()

    checks = Checks()
    for band, wanted in PLANTED.items():
        for name in ("model_irr_lo_m3_db", "model_irr_lo_p3_db"):
            checks.figure(figures, band + "." + name, wanted[name], 1e-5)
    results["planted LO-power shift at -3 and +3 dBm"] = checks.text()

    # map
    checks = Checks()
    try:
        rows = read_rows(map_path, 7)
    except (OSError, ValueError) as error:
        rows = []
        checks.fail(str(error))
    if rows and len(rows) != 512:
        checks.fail("map has %d lines, expected 512" % len(rows))
    expected_keys = [(b, v, a) for b in BANDS for v in range(16) for a in range(16)]
    keys = [(row[0], int(row[1]), int(row[2])) for row in rows]
    if rows and keys != expected_keys:
        checks.fail("map lines are not band, var, bal in scan order")
    results["planted map of 512 lines"] = checks.text()

    checks = Checks()
    for row in rows:
        band, var_code, bal_code = row[0], int(row[1]), int(row[2])
        phase, gain = planted_map_row(band, var_code, bal_code)
        label = "%s %d/%d" % (band, var_code, bal_code)
        checks.near(label + " phase_err_deg", float(row[4]), phase, 1e-6)
        checks.near(label + " gain_ratio_db", float(row[5]), gain, 1e-5)
        if (var_code, bal_code) != (PLANTED[band]["var_code"], PLANTED[band]["bal_code"]):
            checks.near(label + " irr_db", float(row[3]), image_rejection_db(10 ** (gain / 20), phase), 1e-4)
    if not rows:
        checks.fail("no map")
    results["planted map phase and gain, output sign s = -1 at 5g2"] = checks.text()

    # sweep
    checks = Checks()
    try:
        rows = read_rows(sweep_path, 5)
    except (OSError, ValueError) as error:
        rows = []
        checks.fail(str(error))
    if len(rows) != len(PLANTED_SWEEP):
        checks.fail("sweep has %d lines, expected %d" % (len(rows), len(PLANTED_SWEEP)))
    for row, (band, f_hz, phase, gain) in zip(rows, PLANTED_SWEEP):
        label = "%s %.4g Hz" % (band, f_hz)
        checks.equal(label + " band", row[0], band)
        checks.near(label + " f_lo_hz", float(row[1]), f_hz, 1.0)
        checks.near(label + " phase_err_deg", float(row[3]), phase, 1e-6)
        checks.near(label + " gain_ratio_db", float(row[4]), gain, 1e-5)
        if phase != 0.0:
            checks.near(label + " irr_db", float(row[2]), image_rejection_db(10 ** (gain / 20), phase), 1e-4)
    for band, wanted in PLANTED.items():
        for name in ("bandwidth_lo_hz", "bandwidth_hi_hz"):
            checks.figure(figures, band + "." + name, wanted[name], 1.0)
    results["planted sweep and rejection bandwidth"] = checks.text()
    return results


# ------------------------------------------------------------------------------
# Interpolation and the reference model
# ------------------------------------------------------------------------------
def phase_polynomial(band, v, a):
    if band == "2g4":
        return (1.2 + 0.3 * v - 0.2 * a + 0.02 * v * v - 0.015 * a * a + 0.01 * v * a
                + 0.001 * v * v * a - 0.0005 * v * a * a + 0.00002 * v * v * a * a)
    return (-0.8 - 0.15 * v + 0.25 * a - 0.01 * v * v + 0.012 * a * a - 0.008 * v * a
            - 0.0004 * v * v * a + 0.0007 * v * a * a - 0.00003 * v * v * a * a)


def quadratic_case(programs):
    reference = Reference(os.path.join(HERE, "quadratic.txt"))
    map_path = programs.scratch_path("quadratic.map.txt")
    if os.path.exists(map_path):
        os.remove(map_path)
    figures, problem = run_figures(programs, programs.trim_search,
                                   ["+model_params=quadratic.txt", "+map=" + map_path])
    if problem:
        return {"quadratic search": problem}
    try:
        rows = read_rows(map_path, 7)
    except (OSError, ValueError) as error:
        return {"quadratic map": str(error)}
    results = {}

    # phase against the polynomial at every code
    checks = Checks()
    for row in rows:
        band, v, a = row[0], int(row[1]), int(row[2])
        sense = -1.0 if band == "5g2" else 1.0
        wanted = (sense * (reference.value(band, "front.phase_err_deg")
                           + phase_polynomial(band, v, a) - phase_polynomial(band, 8, 8))
                  + reference.value(band, "if.phase_diff_deg"))
        checks.near("%s %d/%d phase_err_deg" % (band, v, a), float(row[4]), wanted, 1e-6)
    if len(rows) != 512:
        checks.fail("map has %d lines, expected 512" % len(rows))
    results["interpolation returns the biquadratic phase at every code"] = checks.text()

    # node values exactly, and the rest against the reference
    for at_nodes in (True, False):
        checks = Checks()
        for row in rows:
            band, v, a = row[0], int(row[1]), int(row[2])
            if (v in NODES and a in NODES) != at_nodes:
                continue
            wanted = reference.at_codes(band, v, a)
            label = "%s %d/%d" % (band, v, a)
            checks.near(label + " irr_db", float(row[3]), wanted["irr"], 1e-5)
            checks.near(label + " gain_ratio_db", float(row[5]), wanted["gain"], 1e-6)
            checks.near(label + " cg_db", float(row[6]), wanted["cg"], 1e-6)
        name = ("node amplitudes exact at the 9 grid nodes" if at_nodes
                else "irr, gain and cg between the nodes against the reference")
        results[name] = checks.text()

    # search and figures against the reference
    checks = Checks()
    for band in BANDS:
        v, a, margin = reference.search(band)
        if margin < 1e-3:
            checks.fail("%s: reference optimum ahead by only %.3g dB" % (band, margin))
        checks.equal(band + ".var_code", figures.get(band + ".var_code"), v)
        checks.equal(band + ".bal_code", figures.get(band + ".bal_code"), a)
        chosen = reference.at_codes(band, v, a)
        checks.figure(figures, band + ".model_irr_db", chosen["irr"], 1e-5)
        checks.figure(figures, band + ".model_phase_err_deg", chosen["phase"], 1e-6)
        checks.figure(figures, band + ".model_gain_ratio_db", chosen["gain"], 1e-6)
        checks.figure(figures, band + ".model_cg_db", chosen["cg"], 1e-6)
        checks.figure(figures, band + ".model_irr_mid_db", reference.at_codes(band, 8, 8)["irr"], 1e-5)
        for lo_dbm, name in ((-3.0, "model_irr_lo_m3_db"), (3.0, "model_irr_lo_p3_db")):
            checks.figure(figures, band + "." + name, reference.at_codes(band, v, a, lo_dbm)["irr"], 1e-5)
    results["quadratic search and figures against the reference"] = checks.text()
    return results


def lo_curve_case(programs):
    """LO-power curve: 25 points a band, matching the search's own figures."""
    curve_path = programs.scratch_path("planted.lo_curve.txt")
    if os.path.exists(curve_path):
        os.remove(curve_path)
    figures, problem = run_figures(programs, programs.trim_search,
                                   ["+model_params=planted.txt", "+lo_curve=" + curve_path])
    if problem:
        return problem
    checks = Checks()
    try:
        rows = read_rows(curve_path, 6)
    except (OSError, ValueError) as error:
        return str(error)
    if len(rows) != 50:
        checks.fail("curve has %d lines, expected 50" % len(rows))
    points = {(row[0], float(row[1])): row for row in rows}
    for band in BANDS:
        for lo_dbm, name in ((0.0, "model_irr_db"), (-3.0, "model_irr_lo_m3_db"),
                             (3.0, "model_irr_lo_p3_db")):
            row = points.get((band, lo_dbm))
            if row is None:
                checks.fail("%s has no point at %g dBm" % (band, lo_dbm))
                continue
            checks.near("%s irr at %g dBm" % (band, lo_dbm), float(row[2]),
                        figures.get(band + "." + name, float("nan")), 1e-5)
        row = points.get((band, 0.0))
        if row is not None:
            checks.near(band + " cg at 0 dBm", float(row[5]), figures.get(band + ".model_cg_db", float("nan")), 1e-5)
    return checks.text()


def ties_case(programs):
    figures, problem = run_figures(programs, programs.trim_search, ["+model_params=ties.txt"])
    if problem:
        return problem
    checks = Checks()
    for band, (v, a) in (("2g4", (0, 5)), ("5g2", (0, 10))):
        checks.equal(band + ".var_code", figures.get(band + ".var_code"), v)
        checks.equal(band + ".bal_code", figures.get(band + ".bal_code"), a)
        checks.figure(figures, band + ".model_irr_db", IRR_LIMIT_DB, 0.0)
    return checks.text()


# ------------------------------------------------------------------------------
# Waveform model
# ------------------------------------------------------------------------------
# Points on planted.txt: band, var, bal, RF dBm, LO dBm and, by hand, the I
# amplitude, g_out and pe_out at the outputs.
def waveform_points():
    vrf = lambda rf_dbm: math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (rf_dbm / 10.0))
    return [
        ("waveform 5g2 at the planted codes", 1, 12, 3, -40.0, 0.0,
         vrf(-40.0) * 10 ** ((1.0 + compression_db(-20.0, -40.0)) / 20), 0.0, 0.0),
        ("waveform 2g4 at LO +6 dBm, extended past +3", 0, 8, 8, -30.0, 6.0,
         vrf(-30.0) * 10 ** ((2.0 + db(90.0 / 80.0) + compression_db(-20.0, -30.0)) / 20),
         db(78.0 / 90.0), 3.0),
        ("waveform 5g2 at LO -4.5 dBm and RF -10 dBm", 1, 5, 10, -10.0, -4.5,
         vrf(-10.0) * 10 ** ((1.0 + db(74.0 / 80.0) + compression_db(-20.0, -10.0)) / 20),
         db(85.0 / 74.0), 4.0),
    ]


def waveform_args(band, var_code, bal_code, rf_dbm, lo_dbm, params="planted.txt"):
    return ["+model_params=" + params, "+band=%d" % band, "+var=%d" % var_code,
            "+bal=%d" % bal_code, "+rf_dbm=%r" % rf_dbm, "+lo_dbm=%r" % lo_dbm]


def waveform_case(programs, point, reference):
    _, band, var_code, bal_code, rf_dbm, lo_dbm, amp_i, gain_db, phase = point
    figures, problem = run_figures(programs, programs.testbench,
                                   waveform_args(band, var_code, bal_code, rf_dbm, lo_dbm))
    if problem:
        return problem
    checks = Checks()
    wanted = reference.at_codes(BANDS[band], var_code, bal_code, lo_dbm, rf_dbm)
    for name, hand, ref, tolerance in (("amp_i", amp_i, wanted["amp_i_v"], 1e-6 * amp_i),
                                       ("gain_ratio_db", gain_db, wanted["gain"], 1e-5),
                                       ("phase_error_deg", phase, wanted["phase"], 1e-6)):
        checks.figure(figures, name, hand, tolerance)
        checks.near(name + " (reference)", figures.get(name), ref, tolerance)
    checks.figure(figures, "amp_q", amp_i * 10 ** (gain_db / 20), 1e-5 * amp_i)
    if phase != 0.0:
        checks.figure(figures, "irr_db", image_rejection_db(10 ** (gain_db / 20), phase), 1e-4)
    if not math.isnan(figures.get("unknown_codes_if_i", 0.0)):
        checks.fail("unknown codes gave if_i = %r, expected NaN" % figures.get("unknown_codes_if_i"))
    return checks.text()


def waveform_cases(programs):
    reference = Reference(os.path.join(HERE, "planted.txt"))
    results = {}
    for point in waveform_points():
        results[point[0]] = waveform_case(programs, point, reference)

    # beyond the cubic's turnover
    code, stdout, stderr = programs.run(programs.testbench, waveform_args(1, 12, 3, 10.0, 0.0))
    problem = ""
    if code != 0:
        problem = "exit code %s: %s" % (code, stderr.strip())
    elif "status = non-finite value in the record" not in stdout.splitlines():
        problem = "expected NaN outputs, got %r" % stdout.strip()
    elif "iroise_quad_model: warning:" not in stderr:
        problem = "no warning on stderr"
    results["waveform NaN beyond the cubic's turnover at RF +10 dBm"] = problem

    for name, params, text in (("waveform without +model_params", "", "missing +model_params"),
                               ("waveform with a NaN parameter", "nan_value.txt", "non-finite value")):
        args = waveform_args(0, 8, 8, -40.0, 0.0, params)
        if not params:
            args = args[1:]
        results[name] = expect_error(programs, programs.testbench, args, "iroise_quad_model", text)
    return results


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
def expect_error(programs, design, args, program, text):
    code, stdout, stderr = programs.run(design, args)
    if code is None:
        return stderr
    if code != 1:
        return "exit code %s, expected 1 (stderr %r)" % (code, stderr.strip())
    errors = [line for line in stderr.splitlines() if line.startswith(program + ": error:")]
    if not errors:
        return "no '%s: error:' line on stderr: %r" % (program, stderr.strip())
    if text not in errors[0]:
        return "error %r does not mention %r" % (errors[0], text)
    if any(FIGURE_LINE.match(line) and not line.startswith("unknown_codes")
           for line in stdout.splitlines()):
        return "figures printed along with the error"
    return ""


ERROR_CASES = [
    ("missing file", ["+model_params=no_such_file.txt"], "cannot open the parameter file"),
    ("missing name", ["+model_params=missing_name.txt"], "missing name 5g2.lo.15.0.amp_q_mv"),
    ("missing sweep field", ["+model_params=incomplete_sweep.txt"], "missing name 2g4.sweep.3.amp_q_mv"),
    ("missing corner", ["+model_params=empty.txt"], "missing name corner"),
    ("repeated name", ["+model_params=repeated_name.txt"], "line 5: repeated name 2g4.f_lo_hz (first on line 3)"),
    ("repeated corner", ["+model_params=repeated_corner.txt"], "repeated name corner"),
    ("garbled number", ["+model_params=garbled_number.txt"], "unparsed value '4O'"),
    ("garbled exponent", ["+model_params=garbled_exponent.txt"], "unparsed value '2.4e'"),
    ("NaN value", ["+model_params=nan_value.txt"], "non-finite value 'nan'"),
    ("infinite value", ["+model_params=inf_value.txt"], "non-finite value '-Inf'"),
    ("overflowing value", ["+model_params=overflow_value.txt"], "non-finite value '1e999'"),
    ("three fields", ["+model_params=unparsed_line.txt"], "line 3: unparsed line"),
    ("name without value", ["+model_params=name_only.txt"], "line 3: unparsed line"),
    ("unknown name", ["+model_params=unknown_name.txt"], "unknown name 2g4.quad.vq"),
    ("sweep asked without sweep points", ["+model_params=quadratic.txt", "+sweep=SCRATCH/none.txt"],
     "no 2g4.sweep points"),
    ("map in a missing folder", ["+model_params=planted.txt", "+map=SCRATCH/no_folder/map.txt"],
     "cannot write the map"),
    ("no parameter file", [], "missing +model_params=FILE"),
]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--trim-search", required=True, help="compiled trim_search")
    parser.add_argument("--probe", required=True, help="compiled quad_law_probe")
    parser.add_argument("--testbench", required=True, help="compiled quad_model_tb")
    parser.add_argument("--scratch", required=True, help="folder for the map and sweep files")
    options = parser.parse_args()
    for name in ("trim_search", "probe", "testbench", "scratch"):
        setattr(options, name, os.path.abspath(getattr(options, name)))
    os.makedirs(options.scratch, exist_ok=True)
    programs = Programs(options)

    passed = failed = 0

    def report(name, problem):
        nonlocal passed, failed
        if problem:
            failed += 1
            print("FAIL %s: %s" % (name, problem))
        else:
            passed += 1
            print("pass %s" % name)

    for name, amp_mv, vq_mv, wanted, relative in quad_law_cases():
        report(name, probe_case(programs, amp_mv, vq_mv, wanted, relative))
    for name, problem in planted_case(programs).items():
        report(name, problem)
    for name, problem in quadratic_case(programs).items():
        report(name, problem)
    report("ties keep the first pair, V outer", ties_case(programs))
    report("LO-power curve agrees with the search at -3, 0 and +3 dBm", lo_curve_case(programs))
    for name, problem in waveform_cases(programs).items():
        report(name, problem)
    for name, args, text in ERROR_CASES:
        args = [arg.replace("SCRATCH", options.scratch) for arg in args]
        report("error: " + name, expect_error(programs, options.trim_search, args, "trim_search", text))

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
