#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_series.py  Series rppd segments of an extraction into one device
# ------------------------------------------------------------------------------
"""Usage: merge_series.py REDUCED OUT

A long rppd is drawn as segments in series, and each segment simulates as a
device of its own, with the kit model's internal and thermal nodes, so a
cell with long resistors costs far more to simulate extracted than from its
schematic. Segments in series through a net that the schematic does not
have (signoff names such nets net_*) and that no other device touches, with
equal width and body, are written back as one rppd of the summed length.
The wiring capacitance of each inner net is shared between the chain's two
ends in proportion to its place along the chain. Every other line passes
through unchanged.
"""
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def fail(message):
    sys.exit(f"merge_series: error: {message}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined(path):
    out = []
    for line in open(path):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def params(fields):
    values = {}
    for item in fields:
        if "=" not in item:
            fail(f"unexpected field {item!r}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    return values


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_series.py REDUCED OUT")
    lines = joined(sys.argv[1])

    # devices and capacitors
    resistors, caps, touched = {}, {}, defaultdict(set)
    ports = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = {n.lower() for n in fields[2:]}
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            caps[index] = (fields[1], fields[2], number(fields[3]))
            continue
        if fields[0][0] in "Xx" and len(fields) >= 5 and fields[4].lower() == "rppd":
            values = params(fields[5:])
            resistors[index] = (fields[1], fields[2], fields[3], number(values["l"]), values["w"])
        for net in fields[1:]:
            if "=" in net:
                break
            touched[net].add(index)

    # inner nets of resistor chains
    def inner(net):
        if not net.startswith("net_") or net.lower() in ports:
            return False
        users = touched[net] - set(caps)
        return len(users) == 2 and users <= set(resistors)

    dropped, share = set(), {}
    chains = 0
    seen = set()
    for index, (a, b, body, length, width) in resistors.items():
        if index in seen or inner(a) == inner(b):
            continue

        # walk from the outer end, segment by segment
        chain, nets, net, current = [], [b if inner(a) else a], b if inner(a) else a, index
        while True:
            ra, rb, rbody, rlength, rwidth = resistors[current]
            if rbody != body or rwidth != width:
                fail(f"resistor chain through {net} joins unequal segments")
            chain.append(current)
            seen.add(current)
            net = rb if ra == net else ra
            nets.append(net)
            if not inner(net):
                break
            current = next(i for i in touched[net] - set(caps) if i != current)
        chains += 1
        lengths = [resistors[i][3] for i in chain]
        total = sum(lengths)
        run = 0.0
        for net, length in zip(nets[1:-1], lengths[:-1]):
            run += length
            share[net] = ((nets[0], 1 - run / total), (nets[-1], run / total))
        name = lines[chain[0]].split()[0]
        lines[chain[0]] = f"{name} {nets[0]} {nets[-1]} {body} rppd l={total:.6g} w={width}"
        dropped.update(chain[1:])

    # wiring capacitance of inner nets onto the chain ends
    written = {}
    for cap, (n1, n2, value) in caps.items():
        if n1 not in share and n2 not in share:
            continue
        dropped.add(cap)
        for end1, part1 in share.get(n1, ((n1, 1.0),)):
            for end2, part2 in share.get(n2, ((n2, 1.0),)):
                if end1 != end2:
                    key = tuple(sorted((end1, end2)))
                    written[key] = written.get(key, 0.0) + value * part1 * part2

    out = [line for index, line in enumerate(lines) if index not in dropped]
    at = next(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    out[at:at] = [f"Cm{k} {a} {b} {value:.5g}" for k, ((a, b), value) in enumerate(sorted(written.items()))]
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[1]}, rppd chains merged into one device each by "
                     f"tools/merge_series.py: {chains}\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
