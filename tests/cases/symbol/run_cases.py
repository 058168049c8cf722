#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Pin order of the macro symbol against its subcircuit
# ------------------------------------------------------------------------------
"""Places xschem/iroise_quad.sym in a schematic with every pin on a net of its
own name, netlists it with xschem and compares the instance's nodes with the
ports of .subckt iroise_quad in spice/iroise_quad.spice.

The committed symbol must match. xschem orders the pins of a symbol by the
.subckt line of the file that spice_sym_def includes, so a slip shows as a
pin name that the subcircuit lacks or a pin left out. Broken copies with
lo_in misspelt, with tbus missing and with the include pointing to another
file must not match.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
SYMBOL = os.path.join(ROOT, "xschem", "iroise_quad.sym")
SUBCKT = os.path.join(ROOT, "spice", "iroise_quad.spice")
WORK = os.path.join(ROOT, "build", "symbol")
RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                      "libs.tech", "xschem", "xschemrc")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.M)


def ports():
    text = open(SUBCKT).read().replace("\n+", " ")
    match = re.search(r"^\.subckt iroise_quad (.*)$", text, re.M)
    if not match:
        sys.exit("symbol: no .subckt iroise_quad in spice/iroise_quad.spice")
    return match.group(1).split()


def netlist(symbol_text, folder):
    """Instance nodes and include line of a schematic that places the symbol."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "iroise_quad.sym"), "w") as handle:
        # the include is resolved beside the symbol, so point it at the project
        handle.write(symbol_text.replace("[file dirname [abs_sym_path iroise_quad.sym]]/..", ROOT))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {iroise_quad.sym} 0 0 0 0 {name=xmacro}"]
    for index, (x1, y1, x2, y2, name) in enumerate(PIN.findall(symbol_text)):
        x = (float(x1) + float(x2)) / 2
        y = (float(y1) + float(y2)) / 2
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=net_{name}}}")
    with open(os.path.join(folder, "place_macro.sch"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    home = os.path.join(WORK, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", RCFILE,
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{folder}",
         "-o", folder, "place_macro.sch"],
        cwd=folder, env=dict(os.environ, HOME=home, PDK="ihp-sg13g2"), capture_output=True, text=True)
    path = os.path.join(folder, "place_macro.spice")
    if result.returncode != 0 or not os.path.exists(path):
        sys.exit(f"symbol: xschem wrote no netlist in {folder}: {result.stderr.strip()}")
    text = open(path).read().replace("\n+", " ")
    instance = re.search(r"^xmacro (.*)$", text, re.M)
    include = re.search(r"^\.include (\S+)$", text, re.M)
    if not instance or not include:
        sys.exit(f"symbol: no xmacro instance or .include in {path}")
    words = instance.group(1).split()
    return words[:-1], words[-1], include.group(1)


def check(symbol_text, folder):
    """Empty list when the symbol matches the subcircuit, else the differences."""
    nodes, cell, include = netlist(symbol_text, folder)
    expected = [f"net_{port}" for port in ports()]
    errors = []
    if cell != "iroise_quad":
        errors.append(f"instance of {cell}")
    if nodes != expected:
        errors.append(f"nodes {nodes} against ports {expected}")
    if os.path.realpath(include) != os.path.realpath(SUBCKT):
        errors.append(f"includes {include}")
    return errors


def main():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    text = open(SYMBOL).read()
    pins = PIN.findall(text)
    lines = text.splitlines(keepends=True)
    cases = [
        ("committed", text, True),
        ("lo_in_misspelt", text.replace("{name=lo_in ", "{name=lo_inp "), False),
        ("tbus_missing", "".join(l for l in lines if "{name=tbus " not in l), False),
        ("other_include", text.replace("/spice/iroise_quad.spice", "/spice/rx_front.spice"), False),
    ]
    failed = 0
    for name, symbol_text, should_match in cases:
        errors = check(symbol_text, os.path.join(WORK, name))
        if (not errors) != should_match:
            failed += 1
            print(f"symbol: {name}: expected {'a match' if should_match else 'a mismatch'}, "
                  f"got {errors or 'a match'}")
    print(f"symbol: {len(pins)} pins, {len(cases) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
