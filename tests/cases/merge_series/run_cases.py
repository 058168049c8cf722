#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py  Cases for the series-resistor merge
# ------------------------------------------------------------------------------
"""Runs tools/merge_series.py on small netlists of known answer.

A chain of three segments through two unnamed nets becomes one resistor of
the summed length, and the inner nets' capacitance lands on the two ends in
proportion to their place. A chain through a schematic net, a net with a
third device and segments of unequal width must stay apart or fail.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
TOOL = os.path.join(ROOT, "tools", "merge_series.py")
WORK = os.path.join(ROOT, "build", "merge_series")

CHAIN = """* three segments of 10, 20 and 30 um
.subckt cell a b vss
X1 a net_1 vss rppd l=10u w=0.5u
X2 net_1 net_2 vss rppd l=20u w=0.5u
X3 b net_2 vss rppd l=30u w=0.5u
C1 net_1 vss 6e-15
C2 net_2 c 3e-15
C3 net_1 net_2 1e-15
Rfloat0 net_9 0 1e15
.ends
"""


def run(name, text):
    os.makedirs(WORK, exist_ok=True)
    source = os.path.join(WORK, name + ".spice")
    target = os.path.join(WORK, name + ".merged.spice")
    with open(source, "w") as handle:
        handle.write(text)
    result = subprocess.run([sys.executable, TOOL, source, target], capture_output=True, text=True)
    return result.returncode, (open(target).read() if result.returncode == 0 else result.stderr)


def caps(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            found[tuple(sorted(fields[1:3]))] = found.get(tuple(sorted(fields[1:3])), 0.0) + float(fields[3])
    return found


def check_chain():
    code, text = run("chain", CHAIN)
    if code:
        return f"failed: {text}"
    resistors = [l for l in text.splitlines() if " rppd " in l and not l.startswith("*")]
    if len(resistors) != 1 or not re.search(r"^X1 a b vss rppd l=6e-05 w=0.5u$", resistors[0]):
        return f"resistors {resistors}"
    # net_1 at 1/6 of the chain, net_2 at 1/2
    want = {("a", "vss"): 5e-15, ("b", "vss"): 1e-15, ("a", "c"): 1.5e-15, ("b", "c"): 1.5e-15,
            ("a", "b"): (5 / 6 * 0.5 + 1 / 6 * 0.5) * 1e-15}
    got = caps(text)
    if set(got) != set(want) or any(abs(got[k] - want[k]) > 1e-20 for k in want):
        return f"capacitors {got}"
    return None


def check_kept(name, text):
    """Three resistors left as they were."""
    code, out = run(name, text)
    if code:
        return f"failed: {out}"
    if len([l for l in out.splitlines() if " rppd " in l and not l.startswith("*")]) != 3:
        return "merged"
    return None


def check_third():
    code, out = run("third_device", CHAIN.replace(".ends", "X4 net_1 vss vss rppd l=5u w=0.5u\n.ends"))
    if code:
        return f"failed: {out}"
    resistors = sorted(l for l in out.splitlines() if " rppd " in l and not l.startswith("*"))
    want = ["X1 a net_1 vss rppd l=10u w=0.5u", "X2 net_1 b vss rppd l=5e-05 w=0.5u",
            "X4 net_1 vss vss rppd l=5u w=0.5u"]
    return None if resistors == want else f"resistors {resistors}"


def check_fails(name, text):
    code, _ = run(name, text)
    return None if code else "did not fail"


def main():
    cases = {
        "three_segments": check_chain,
        "schematic_net": lambda: check_kept("schematic_net", CHAIN.replace("net_1", "mid").replace("net_2", "mid2")),
        "third_device": check_third,
        "unequal_width": lambda: check_fails("unequal_width", CHAIN.replace("l=20u w=0.5u", "l=20u w=1u")),
        "garbled_length": lambda: check_fails("garbled_length", CHAIN.replace("l=20u", "l=2x0u")),
    }
    failed = 0
    for name, case in cases.items():
        error = case()
        if error:
            failed += 1
            print(f"merge_series: {name}: {error}")
    print(f"merge_series: {len(cases) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
