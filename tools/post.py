#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post.py  Bench post steps: image rejection, gain, Vce
# ------------------------------------------------------------------------------
"""Post step of the transistor benches.

Usage: post.py BENCH

Runs in the project root after each run of BENCH's deck, reads what the deck
wrote in $SIGNOFF_DIR and prints figures as `name = number`. Image rejection
and amplitudes come from the irr command-line build (build/bin/irr), and
collector-emitter voltages from the deck's ASCII raw files with the pairs of
tools/npn_probes.py. Any missing or unreadable record is an error.
"""
import math
import os
import subprocess
import sys

F_IF = 20e6
IRR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "bin", "irr")


def fail(message):
    sys.exit(f"post: error: {message}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not set or not a folder")
    return folder


def irr(record, sense, f_ref=None):
    """Fit a wrdata record with the irr tool and return its figures."""
    command = [IRR, f"+rec={record}", f"+fif={F_IF:g}", f"+sense={sense}"]
    if f_ref:
        command.append(f"+fref={f_ref:g}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"irr failed on {record}: {result.stderr.strip() or result.stdout.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    names = ["amp_i", "amp_q", "irr_db", "gain_ratio_db", "phase_error_deg"] + (["amp_ref"] if f_ref else [])
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            fail(f"irr gave no {name} for {record}")
    return figures


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name without v()."""
    if not os.path.isfile(path):
        fail(f"no raw file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    names, count, points, start = [], None, None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[index + 1:index + 1 + count]:
                name = entry.split()[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
        elif line.startswith("Values:"):
            start = index + 1
            break
    if count is None or points is None or start is None or len(names) != count:
        fail(f"{path} is not an ASCII raw file")
    tokens = " ".join(lines[start:]).split()
    if len(tokens) < points * (count + 1):
        fail(f"{path} is cut short")
    values = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, token in zip(names, row):
            value = float(token)
            if not math.isfinite(value):
                fail(f"{path} holds a non-finite value")
            values[name].append(value)
    return values


def vce_max(raw_path, pairs_path):
    """Largest collector-emitter voltage of any npn13G2 in the record."""
    values = read_raw(raw_path)
    if not os.path.isfile(pairs_path):
        fail(f"no probe list {pairs_path}")
    worst, device_worst = None, None
    length = len(values["time"])
    for line in open(pairs_path):
        device, collector, emitter = line.split()
        c = [0.0] * length if collector == "0" else values.get(collector)
        e = [0.0] * length if emitter == "0" else values.get(emitter)
        if c is None or e is None:
            fail(f"{raw_path} lacks the nodes of {device}")
        peak = max(a - b for a, b in zip(c, e))
        if worst is None or peak > worst:
            worst, device_worst = peak, device
    if worst is None:
        fail(f"{pairs_path} lists no device")
    return worst, device_worst


def show(name, value):
    if value is None or not math.isfinite(value):
        fail(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def chip():
    folder = run_dir()
    worst = None
    for band, f_lo in (("2g4", 2.4e9), ("5g2", 5.2e9)):
        figures = irr(os.path.join(folder, f"rec_{band}.txt"), 1, f_lo + F_IF)
        gain = 20 * math.log10(min(figures["amp_i"], figures["amp_q"]) / figures["amp_ref"])
        show(f"cg_{band}_db", gain)
        show("irr_mid_db", figures["irr_db"])
        show(f"irr_{band}_db", figures["irr_db"])
        show(f"phase_error_{band}_deg", figures["phase_error_deg"])
        show(f"gain_ratio_{band}_db", figures["gain_ratio_db"])
        peak, device = vce_max(os.path.join(folder, f"chip_{band}.raw"), "build/probes/macro.pairs")
        print(f"* worst Vce in the {band} run: {device}")
        worst = peak if worst is None else max(worst, peak)
    show("vce_max_v", worst)


def compression():
    # gain change is unsigned: compression and expansion both count
    folder = run_dir()
    gains = {}
    for level in ("-40", "-20"):
        figures = irr(os.path.join(folder, f"rec_{level}.txt"), 1, 2.4e9 + F_IF)
        gains[level] = [20 * math.log10(figures[name] / figures["amp_ref"]) for name in ("amp_i", "amp_q")]
        show(f"gain_i_{level.lstrip('-')}dbm_db", gains[level][0])
        show(f"gain_q_{level.lstrip('-')}dbm_db", gains[level][1])
    show("gain_change_db", max(abs(a - b) for a, b in zip(gains["-20"], gains["-40"])))


STARTUP_NODES = ["xdut.vb_rf", "xdut.vb_lo", "xdut.vb_casc", "xdut.vb_pair",
                 "xdut.vcm_if", "xdut.vtail_i", "xdut.vtail_q"]
T_RAMP = 0.1e-6


def startup():
    folder = run_dir()
    values = read_raw(os.path.join(folder, "startup_ramp.raw"))
    time = values["time"]
    nodes = dict((name, values.get(name)) for name in STARTUP_NODES)
    for pair in (("if_ip", "if_in"), ("if_qp", "if_qn")):
        if pair[0] not in values or pair[1] not in values:
            fail(f"startup record lacks {pair[0]} or {pair[1]}")
        nodes[f"cm_{pair[0]}"] = [(a + b) / 2 for a, b in zip(values[pair[0]], values[pair[1]])]
    settle = 0.0
    for name, trace in nodes.items():
        if trace is None:
            fail(f"startup record lacks {name}")
        final = trace[-1]
        late = [t for t, v in zip(time, trace) if abs(v - final) > 0.02 * abs(final)]
        node_settle = (late[-1] if late else T_RAMP) - T_RAMP
        if late and late[-1] >= time[-1] * 0.95:
            fail(f"{name} has not settled by the end of the record")
        settle = max(settle, node_settle)
    show("settle_us", settle * 1e6)
    for run in ("ramp", "late", "early"):
        peak, device = vce_max(os.path.join(folder, f"startup_{run}.raw"), "build/probes/macro.pairs")
        print(f"* worst Vce in the {run} run: {device}")
        show("vce_max_v", peak)


def tbus_select():
    folder = run_dir()
    for level in ("0", "1"):
        for code in range(1, 8):
            path = os.path.join(folder, f"tbus_{level}_{code}.raw")
            peak, device = vce_max(path, "build/probes/macro.pairs")
            print(f"* worst Vce, cable at {level} x vdd, code {code}: {device}")
            show("vce_max_v", peak)
            values = read_raw(path)
            upset = max(max(abs(v - values[n][0]) for v in values[n]) for n in STARTUP_NODES)
            show("rail_upset_mv", upset * 1e3)


def code_pins(path):
    """Varactor and balun codes read back from the code pins of a record."""
    if not os.path.isfile(path):
        fail(f"no code-pin file {path}")
    levels = {}
    for line in open(path):
        fields = line.split()
        if len(fields) != 2 or fields[0] in levels:
            fail(f"{path}: unparsed or repeated line '{line.strip()}'")
        try:
            levels[fields[0]] = float(fields[1])
        except ValueError:
            fail(f"{path}: unparsed level '{fields[1]}'")
    names = ["vdd"] + [f"va{bit}" for bit in range(4)] + [f"g{bit}" for bit in range(4)]
    if sorted(levels) != sorted(names) or not levels["vdd"] > 0:
        fail(f"{path} holds {sorted(levels)}, expected {names}")
    var = sum(1 << bit for bit in range(4) if levels[f"va{bit}"] > levels["vdd"] / 2)
    bal = sum(1 << bit for bit in range(4) if levels[f"g{bit}"] > levels["vdd"] / 2)
    return var, bal


def mismatch():
    # records before the IF amplifiers keep the band's own quadrature sense
    import trim_pick
    folder = run_dir()
    for band, sense, f_lo in (("2g4", 1, 2.4e9), ("5g2", -1, 5.2e9)):
        def path(name):
            return os.path.join(folder, name)
        mid = irr(path(f"rec_{band}.txt"), sense, f_lo + F_IF)
        show(f"irr_{band}_db", mid["irr_db"])
        show(f"yield_{band}", 1.0 if mid["irr_db"] >= 22.0 else 0.0)
        show(f"phase_error_{band}_deg", mid["phase_error_deg"])
        show(f"gain_ratio_{band}_db", mid["gain_ratio_db"])

        # production trim: each record at the codes that the pick before it chose
        if code_pins(path(f"pins_{band}_0.txt")) != (8, 8):
            fail(f"{band}: the mid-code record was not taken at codes 8/8")
        try:
            picks = [trim_pick.read_pick(path(f"pick_{band}_0.txt")), trim_pick.read_pick(path(f"pick_{band}_1.txt"))]
        except trim_pick.PickError as error:
            fail(str(error))
        if picks[1]["refine"] not in ("0", "1"):
            fail(f"{band}: refine is '{picks[1]['refine']}'")
        count = 3 if picks[1]["refine"] == "1" else 2
        if count == 2 and os.path.exists(path(f"rec_{band}_2.txt")):
            fail(f"{band}: a third record stands where no refinement was asked for")
        trimmed = []
        for record in range(1, count):
            codes = (int(picks[record - 1]["var_code"]), int(picks[record - 1]["bal_code"]))
            at = (int(picks[record]["at_var"]), int(picks[record]["at_bal"])) if record < 2 else codes
            pins = code_pins(path(f"pins_{band}_{record}.txt"))
            if pins != codes or at != codes:
                fail(f"{band} record {record}: picked {codes}, pins read {pins}, next pick made at {at}")
            figures = irr(path(f"rec_{band}_{record}.txt"), sense, f_lo + F_IF)
            trimmed.append((figures["irr_db"], codes, figures))
            print(f"* {band} record {record + 1} at codes {codes[0]}/{codes[1]}: {figures['irr_db']:.3f} dB")
        best, codes, figures = max(trimmed, key=lambda entry: entry[0])
        show(f"irr_trim_{band}_db", best)
        show(f"var_code_{band}", codes[0])
        show(f"bal_code_{band}", codes[1])
        show(f"trim_records_{band}", count)
        show(f"phase_error_trim_{band}_deg", figures["phase_error_deg"])
        show(f"gain_ratio_trim_{band}_db", figures["gain_ratio_db"])
        show("irr_after_trim_db", best)


def if_match():
    # the deck writes each band's Q-over-I gain and phase at the IF
    folder = run_dir()
    for band in ("2g4", "5g2"):
        path = os.path.join(folder, f"if_match_{band}.txt")
        if not os.path.isfile(path):
            fail(f"no record {path}")
        words = open(path).read().split()
        try:
            gain_db, phase_deg = (float(word) for word in words)
        except ValueError:
            fail(f"{path} does not hold a gain and a phase")
        command = [IRR, f"+gain_ratio_db={gain_db:.9g}", f"+phase_error_deg={phase_deg:.9g}"]
        result = subprocess.run(command, capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        if result.returncode != 0 or "irr_db" not in figures:
            fail(f"irr failed on {path}: {result.stderr.strip() or result.stdout.strip()}")
        show(f"irr_if_{band}_db", float(figures["irr_db"]))
        show("irr_if_db", float(figures["irr_db"]))


def trim_span():
    # records before the IF amplifiers keep the band's own quadrature sense
    folder = run_dir()
    for band, f_lo, sense in (("2g4", "2.4e9", 1), ("5g2", "5.2e9", -1)):
        def fit(kind, code):
            return irr(os.path.join(folder, f"rec_{f_lo}_{kind}_{code}.txt"), sense, float(f_lo) + F_IF)
        mid = fit("var", 8)
        phase = [fit("var", code)["phase_error_deg"] - mid["phase_error_deg"] for code in (15, 0)]
        gain = [fit("bal", code)["gain_ratio_db"] - mid["gain_ratio_db"] for code in (15, 0)]
        show(f"phase_up_{band}_deg", phase[0])
        show(f"phase_down_{band}_deg", phase[1])
        show(f"gain_up_{band}_db", gain[0])
        show(f"gain_down_{band}_db", gain[1])
        show(f"irr_mid_{band}_db", mid["irr_db"])
        # reach each way: the shorter side, and zero if both sides move the same way
        show(f"phase_{band}_deg", min(abs(phase[0]), abs(phase[1])) if phase[0] * phase[1] < 0 else 0.0)
        show(f"gain_{band}_db", min(abs(gain[0]), abs(gain[1])) if gain[0] * gain[1] < 0 else 0.0)


BENCHES = {"chip": chip, "compression": compression, "startup": startup, "tbus_select": tbus_select, "mismatch": mismatch, "trim_span": trim_span,
            "if_match": if_match}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        fail(f"usage: post.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]]()
