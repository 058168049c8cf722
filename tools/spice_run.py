#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice_run.py  Runs project decks inside a command bench
# ------------------------------------------------------------------------------
"""Deck preparation and ngspice runs for the command benches.

A command bench gets the corner's models in $SIGNOFF_HEADER and the cells in
$SIGNOFF_NETLIST. A project deck is copied into the run folder with its
includes inlined, every subcircuit that the netlist already defines dropped,
and both files included at its top.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|no such vector|"
                        r"simulation\(s\) aborted|unknown subckt|could not find",
                        re.IGNORECASE)


class SpiceError(Exception):
    pass


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise SpiceError(f"{name} is not set or not a file")
    return header, netlist


def defined_cells(netlist):
    names = set()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def _resolve(name, folder):
    name = name.strip().strip("'\"")
    for base in (folder, ROOT):
        path = os.path.join(base, name)
        if os.path.isfile(path):
            return path
    raise SpiceError(f"include {name} not found from {folder}")


def _inline(path, drop, seen):
    """Lines of a file with .include inlined and dropped subcircuits cut."""
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    folder = os.path.dirname(real)
    lines, skipping = [], None
    with open(real) as handle:
        for line in handle:
            words = line.split()
            key = words[0].lower() if words else ""
            if skipping:
                if key == ".ends":
                    skipping = None
                continue
            if key == ".subckt" and len(words) > 1 and words[1].lower() in drop:
                skipping = words[1].lower()
                continue
            if key == ".include" and len(words) > 1:
                lines.extend(_inline(_resolve(" ".join(words[1:]), folder), drop, seen))
                continue
            if key == ".end":
                continue
            lines.append(line if line.endswith("\n") else line + "\n")
    if skipping:
        raise SpiceError(f"{path}: .subckt {skipping} has no .ends")
    return lines


def prepare(deck, folder, name, replace=None):
    """Write a runnable copy of a project deck into folder; return its path."""
    header, netlist = signoff_files()
    drop = defined_cells(netlist)
    source = os.path.join(ROOT, deck)
    with open(source) as handle:
        title = handle.readline()
    body = _inline(source, drop, set())[1:]
    for pattern, text in (replace or {}).items():
        hits = [k for k, line in enumerate(body) if re.match(pattern, line)]
        if len(hits) != 1:
            raise SpiceError(f"{deck}: expected one line matching {pattern}, found {len(hits)}")
        body[hits[0]] = text + "\n"
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.writelines(body)
        handle.write(".end\n")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(kit=kit))
    return path


def run(deck_path):
    """Run ngspice in batch on one thread; return its output lines."""
    folder = os.path.dirname(deck_path)
    base = os.path.basename(deck_path)
    log = os.path.splitext(deck_path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", base], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        lines = handle.read().splitlines()
    bad = [line for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SpiceError(f"{deck_path}: ngspice failed ({detail}), see {log}")
    return lines
