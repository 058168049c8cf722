#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py  Datasheet tables from a signoff values file
# ------------------------------------------------------------------------------
"""Usage: datasheet_tables.py --values VALUES.csv --run TEXT [--partial] DATASHEET

Rewrites in place each region of DATASHEET between `.. generated: NAME` and
`.. end generated: NAME` from the values.csv of a `signoff run` of
signoff/iroise_quad.toml. TEXT names the run in the sentence above the table.
With --partial, rows that the run did not measure are printed as such instead
of failing.
"""
import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "iroise_quad.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
DASH = "-"
NOT_MEASURED = "not measured"

# Parameter names, shorter than the rows' about text
PARAMETERS = {
    "irr_after_trim_2g4":         "Image rejection after trim, 2.4 GHz",
    "irr_after_trim_5g2":         "Image rejection after trim, 5.2 GHz",
    "irr_after_trim_lo_pm3":      "Image rejection after trim, LO -3 and +3 dBm",
    "conversion_gain_2g4":        "Conversion gain, 2.4 GHz, LO -3 dBm",
    "conversion_gain_5g2":        "Conversion gain, 5.2 GHz, LO -3 dBm",
    "compression_2g4":            "Gain change at -20 dBm RF, 2.4 GHz",
    "if_phase_margin":            "IF amplifier loop phase margin",
    "mismatch_yield_2g4":         "Mismatch yield, 22 dB before trim, 2.4 GHz",
    "mismatch_yield_5g2":         "Mismatch yield, 22 dB before trim, 5.2 GHz",
    "supply_current":             "Supply current at 3.0 V",
    "trim_span_phase_2g4":        "Phase trim reach each way, 2.4 GHz",
    "trim_span_phase_5g2":        "Phase trim reach each way, 5.2 GHz",
    "trim_span_gain_2g4":         "Amplitude trim reach each way, 2.4 GHz",
    "trim_span_gain_5g2":         "Amplitude trim reach each way, 5.2 GHz",
    "vce_max":                    "Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm",
    "vce_max_startup":            "Largest npn13G2 Vce at power-up, vdd rise 1 µs or more",
    "vce_max_tbus_select":        "Largest npn13G2 Vce, test-bus switching",
    "function_typical":           "Image rejection at mid code, typical",
    "function_corners":           "Image rejection at mid code",
    "function_corners_lo_m3":     "Image rejection at mid code, LO -3 dBm",
    "function_corners_lo_p3":     "Image rejection at mid code, LO +3 dBm, RF -20 dBm",
    "startup":                    "Settling time after supply ramp, 100 pF RF DC block",
    "test_bus_open_code0":        "Test-bus gates on at select code 0",
    "model_agreement":            "Model conversion gain error",
    "logic_bench":                "Controller testbench failures",
    "logic_reset":                "Unknown controller outputs after reset",
    "flow_violations":            "Controller routing and DRC violations",
    "flow_setup_slack":           "Controller setup slack",
    "flow_hold_slack":            "Controller hold slack",
    "noise_figure_2g4":           "Noise figure, DSB estimate, 2.4 GHz",
    "noise_figure_5g2":           "Noise figure, DSB estimate, 5.2 GHz",
    "irr_after_trim_typical_2g4": "Image rejection after trim, typical, 2.4 GHz",
    "irr_after_trim_typical_5g2": "Image rejection after trim, typical, 5.2 GHz",
    "irr_after_production_trim":  "Image rejection after production trim, 40 samples",
    "if_match_irr":               "Image rejection left by IF amplifier mismatch",
    "rf_return_loss":             "RF input return loss",
}

# What each bench simulates
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
SOURCES = {
    "chip":        EXTRACTED,
    "compression": EXTRACTED,
    "mismatch":    EXTRACTED,
    "trim_span":   EXTRACTED,
    "startup":     EXTRACTED,
    "tbus_select": EXTRACTED,
    "trim":        EXTRACTED,
    "if_loop":     SCHEMATIC,
    "test_bus":    SCHEMATIC,
    "noise":       EXTRACTED,
    "ports":       EXTRACTED,
    "if_match":    SCHEMATIC,
    "logic":       "RTL and model",
    "flow":        "flow",
}
FIGURE_SOURCES = {
    "trim.model_irr_lo_pm3_db": "model",
    "trim.cg_error_db":         "model, extracted core",
}

DECIMALS = {"dB": 2, "deg": 2, "V": 3, "mA": 2, "us": 2, "ns": 3}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path, seen=()):
    """Corner names and [[spec]] rows, included files first."""
    if path in seen:
        raise TableError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
    corners, specs = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(os.path.join(ROOT, include), seen + (path,))
        corners += more_corners
        specs += more_specs
    corners += [corner["name"] for corner in data.get("corner", [])]
    specs += data.get("spec", [])
    return corners, specs


class Row:
    def __init__(self, spec, corners):
        self.name = spec["name"]
        self.figure = spec["figure"]
        self.low = spec.get("min")
        self.high = spec.get("max")
        self.unit = spec.get("unit", "")
        self.stretch = spec.get("stretch", False)
        self.corners = spec.get("corners", corners)
        if self.low is None and self.high is None:
            raise TableError(f"row {self.name} has no limit")
        bench = self.figure.partition(".")[0]
        self.source = FIGURE_SOURCES.get(self.figure, SOURCES.get(bench))
        if self.source is None:
            raise TableError(f"row {self.name}: bench {bench} has no source in this script")
        self.parameter = PARAMETERS.get(self.name) or re.sub(r"\s*\(.*?\)", "", spec["about"])
        if self.stretch:
            self.parameter += " (stretch)"
        self.values = {}

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{plain(self.low)} to {plain(self.high)}"
        if self.low is not None:
            return f"at least {plain(self.low)}"
        return f"at most {plain(self.high)}"

    def value_text(self, value):
        if self.unit in DECIMALS:
            return f"{value:.{DECIMALS[self.unit]}f}"
        if value == int(value) and all(limit == int(limit) for limit in (self.low, self.high) if limit is not None):
            return f"{int(value)}"
        return f"{value:.2f}"


def plain(number):
    return f"{number:g}"


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
def read_values(path, rows, corners):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header is {header}, expected {','.join(HEADER)}")
        count = 0
        for line in reader:
            count += 1
            where = f"{path}:{reader.line_num}"
            if len(line) != len(HEADER):
                raise TableError(f"{where}: unparsed line {line}")
            name, place, text, unit, _ = line
            if name not in by_name:
                raise TableError(f"{where}: row {name} is not in the configuration")
            row = by_name[name]
            corner = place.split()[0].rstrip(",") if place.split() else ""
            if corner not in corners:
                raise TableError(f"{where}: '{place}' does not start with a corner name")
            if not text.strip():
                raise TableError(f"{where}: row {name} has no value")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{where}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{where}: value '{text}' is not finite")
            if unit != row.unit:
                raise TableError(f"{where}: unit '{unit}' of row {name}, expected '{row.unit}'")
            row.values.setdefault(corner, []).append(value)
    if count == 0:
        raise TableError(f"{path} holds no values")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def simple_table(header, lines):
    widths = [max(len(cells[k]) for cells in [header] + lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, text(header), rule] + [text(cells) for cells in lines] + [rule]


def electrical(rows, corners, run, partial):
    lines, missing = [], []
    for row in sorted(rows, key=lambda row: row.stretch):
        cells = [row.parameter, row.limit_text(), row.unit]
        for corner in corners:
            values = row.values.get(corner)
            if values:
                cells.append(row.value_text(min(values, key=row.margin)))
            elif corner not in row.corners:
                cells.append(DASH)
            else:
                missing.append(f"{row.name} at {corner}")
                cells.append(NOT_MEASURED)
        cells.append(row.source)
        lines.append(cells)
    if missing and not partial:
        raise TableError("no values for " + ", ".join(missing))

    header = ["Parameter", "Limit", "Unit"] + [corner.capitalize() for corner in corners] + ["Source"]
    sentence = (f"The figures below come from {run}. Each is the worst of its row at that corner, "
                "against the limit of the specification. A dash marks a corner at which the row is not "
                "judged, and a stretch row gates nothing. In the source column, extracted core means "
                "transistors with the LO core simulated from its extraction, each multi-finger MOS merged "
                "into one device of ng fingers, and every other cell from its schematic, and schematic "
                "means transistors from the schematics alone. The 5.2 GHz network is centred on the "
                "varactors' series loss as the kit's hv PMOS card gives it for such a merged device. "
                "With every finger simulated as a device of its own, the 5.2 GHz quadrature reads 43 to "
                "44 deg off (lo_core bench, design review section 6.2, \"Cases met while drawing the "
                "core\").")
    if missing:
        sentence += f" A figure marked \"{NOT_MEASURED}\" was not produced by that run."
    text = [".. Written by tools/datasheet_tables.py from a signoff values.csv.", ""]
    text += textwrap.wrap(sentence, width=78, break_on_hyphens=False)
    return text + [""] + simple_table(header, lines), missing


# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------
START = re.compile(r"^\.\. generated: (\S+)\s*$")
END = re.compile(r"^\.\. end generated: (\S+)\s*$")


def rewrite(path, generators):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    result, open_name, done = [], None, set()
    for number, line in enumerate(lines, 1):
        start, end = START.match(line), END.match(line)
        if start:
            if open_name:
                raise TableError(f"{path}:{number}: region {start.group(1)} opens inside {open_name}")
            open_name = start.group(1)
            if open_name not in generators:
                raise TableError(f"{path}:{number}: no generator for region {open_name}")
            if open_name in done:
                raise TableError(f"{path}:{number}: region {open_name} appears twice")
            result += [line, ""] + generators[open_name] + [""]
        elif end:
            if end.group(1) != open_name:
                raise TableError(f"{path}:{number}: '{line}' closes no open region")
            done.add(open_name)
            open_name = None
            result.append(line)
        elif open_name is None:
            result.append(line)
    if open_name:
        raise TableError(f"{path}: region {open_name} is never closed")
    if set(generators) - done:
        raise TableError(f"{path}: no region {', '.join(sorted(set(generators) - done))}")
    temporary = path + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(result) + "\n")
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet tables from a signoff values file")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run, as it should read in a sentence")
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--partial", action="store_true", help="print rows the run lacks as not measured")
    parser.add_argument("datasheet")
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("datasheet_tables: error: --run is empty")

    try:
        corners, specs = load_config(args.config)
        rows = [Row(spec, corners) for spec in specs]
        read_values(args.values, rows, corners)
        table, missing = electrical(rows, corners, args.run.strip(), args.partial)
        rewrite(args.datasheet, {"electrical": table})
    except TableError as error:
        sys.exit(f"datasheet_tables: error: {error}")

    print(f"{args.datasheet}: electrical, {len(rows)} rows from {args.values}")
    for item in missing:
        print(f"not measured: {item}")


if __name__ == "__main__":
    main()
