#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ground_caps.py  Floating resistor bodies and small couplings to ground
# ------------------------------------------------------------------------------
"""Usage: ground_caps.py MERGED GROUND OUT

signoff leaves the body of every drawn rppd as a net of its own, reached
only by wiring capacitors and tied off through 1e15 ohm (Rfloat*). Such a
net carries no current but through its capacitors, so it is eliminated
exactly: each pair of its neighbours gets Ci*Cj/sum(C), and the neighbour's
share to GROUND lands on that net's capacitor to GROUND.

Each coupling capacitor under 1 fF that remains is then moved to GROUND on
both of its nets, so every net keeps its total capacitance. Such a coupling
is over 30 kohm at 5.2 GHz and over 8 Mohm at the 20 MHz IF. A net's
capacitors to GROUND are summed into one. Couplings of 1 fF or more stay as
extracted, and so does every device line.
"""
import re
import sys
from collections import defaultdict

COUPLING_MIN_F = 1e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def fail(message):
    sys.exit(f"ground_caps: error: {message}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def main():
    if len(sys.argv) != 4:
        fail("usage: ground_caps.py MERGED GROUND OUT")
    ground = sys.argv[2]
    lines = []
    for line in open(sys.argv[1]):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip("\n"))

    # capacitors, floating bodies and the nets devices touch
    caps = defaultdict(float)
    floats, used, kept = set(), set(), []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and not fields[0].startswith("*"):
            if len(fields) != 4:
                fail(f"unexpected capacitor line {line!r}")
            a, b = fields[1], fields[2]
            a, b = (ground if n == "0" else n for n in (a, b))
            if a != b:
                caps[tuple(sorted((a, b)))] += number(fields[3])
            continue
        if fields and fields[0].lower().startswith("rfloat"):
            if len(fields) != 4 or fields[2] != "0" or number(fields[3]) < 1e12:
                fail(f"unexpected tie-off {line!r}")
            floats.add(fields[1])
            continue
        kept.append(line)
        if fields and fields[0][0] in "XxRrLlVvIi":
            used.update(n for n in fields[1:] if "=" not in n)
    if ground not in used:
        fail(f"no device reaches {ground}")
    touched = floats & used
    if touched:
        fail(f"a device reaches the floating nets {sorted(touched)}")

    # star-mesh elimination of each floating body
    for body in sorted(floats):
        arms = {}
        for (a, b), value in list(caps.items()):
            if body in (a, b):
                arms[b if a == body else a] = arms.get(b if a == body else a, 0.0) + value
                del caps[(a, b)]
        total = sum(arms.values())
        if total <= 0:
            continue
        names = sorted(arms)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                caps[tuple(sorted((a, b)))] += arms[a] * arms[b] / total
    left = {n for pair in caps for n in pair} & floats
    if left:
        fail(f"floating nets left after elimination: {sorted(left)}")

    # small couplings to ground
    grounded = defaultdict(float)
    couplings = {}
    for (a, b), value in caps.items():
        if ground in (a, b):
            grounded[b if a == ground else a] += value
        elif value < COUPLING_MIN_F:
            grounded[a] += value
            grounded[b] += value
        else:
            couplings[(a, b)] = value

    out = kept
    at = next(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    new = [f"Cg{k} {net} {ground} {value:.5g}" for k, (net, value) in enumerate(sorted(grounded.items()))]
    new += [f"Cc{k} {a} {b} {value:.5g}" for k, ((a, b), value) in enumerate(sorted(couplings.items()))]
    out[at:at] = new
    with open(sys.argv[3], "w") as handle:
        handle.write(f"* {sys.argv[1]}, {len(floats)} floating resistor bodies eliminated and "
                     f"couplings under {COUPLING_MIN_F * 1e15:g} fF grounded by tools/ground_caps.py\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
