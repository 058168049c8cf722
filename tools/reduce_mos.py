#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reduce_mos.py  Parallel MOS fingers of an extraction into one device
# ------------------------------------------------------------------------------
"""Usage: reduce_mos.py EXTRACTED OUT

Magic extracts every finger of a multi-finger MOS as its own device, which
makes the extracted LO core about six times slower to simulate than its
schematic. Fingers that share drain, gate, source, bulk, model and length are
written back as one device of ng fingers, with the width and the junction
areas and perimeters summed per terminal. Every other line, the wiring
capacitors among them, passes through unchanged.
"""
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def fail(message):
    sys.exit(f"reduce_mos: error: {message}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined(lines):
    """Lines with SPICE continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def main():
    if len(sys.argv) != 3:
        fail("usage: reduce_mos.py EXTRACTED OUT")
    with open(sys.argv[1]) as handle:
        lines = joined(handle.readlines())

    # group fingers by their nets, model and length
    groups, keys = {}, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MOS_MODELS or fields[0][0] not in "Xx":
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                fail(f"unexpected field {item!r} on {name}")
            key, value = item.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                fail(f"{name} has no {key}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            fail(f"{name} already carries ng or m")
        low, high = sorted((drain, source))
        key = (model, gate, bulk, low, high, params["l"])
        keys[index] = key
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "extra": {k: v for k, v in params.items() if k not in SUMMED + ("l",)}}
        group = groups[key]
        group["count"] += 1
        flipped = drain != low
        for item in SUMMED:
            # the lower net is the drain of the merged device
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(item, item) if flipped else item
            group["sums"][target] += number(params.get(item, "0"))

    # write the netlist back, merged devices where the first finger stood
    fingers = sum(group["count"] for group in groups.values())
    out = []
    written = set()
    for index, line in enumerate(lines):
        if index in keys:
            key = keys[index]
            if key in written:
                continue
            written.add(key)
            group = groups[key]
            model, gate, bulk, low, high, length = key
            sums = group["sums"]
            extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
            # the kit's MOS wrapper reads as = 0 as 'not given' and puts its own
            # estimate in, so a terminal with no drawn junction gets 1e-18 m2
            for item in ("as", "ad", "ps", "pd"):
                sums[item] = max(sums[item], 1e-18 if item in ("as", "ad") else 1e-12)
            out.append(f"{group['name']} {low} {gate} {high} {bulk} {model} "
                       f"w={sums['w']:.6g} l={length} ng={group['count']} "
                       f"as={sums['as']:.6g} ad={sums['ad']:.6g} "
                       f"ps={sums['ps']:.6g} pd={sums['pd']:.6g} {extra}".rstrip())
        else:
            out.append(line)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[1]} with {fingers} parallel MOS fingers reduced to "
                     f"{len(groups)} devices by tools/reduce_mos.py\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
