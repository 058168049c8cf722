#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  Noise bench post step: double-sideband noise figure
# ------------------------------------------------------------------------------
"""Post step of the noise bench.

Usage: noise.py [FOLDER]

Reads noise_2g4.txt and noise_5g2.txt, written by benches/noise.sp in FOLDER
(default $SIGNOFF_DIR), and prints the double-sideband noise figure of each
IF output in each band as `name = number`. Any missing, repeated or
unreadable item is an error.
"""
import math
import os
import sys

BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0
R_SOURCE = 50.0
PHASES = 16
BANDS = ("2g4", "5g2")
CHANNELS = ("i", "q")
PROBES = {"0": "out_i", "1": "out_q", "2": "sense_i", "3": "sense_q"}


class NoiseError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {text!r} is not finite")
    return value


def read(path):
    """Items of one band's file, keyed by their leading words."""
    if not os.path.isfile(path):
        raise NoiseError(f"no file {path}")
    items = {}
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    for number_, words in enumerate(lines, 1):
        where = f"{path}:{number_}"
        kind = words[0]
        if kind == "band" and len(words) == 2:
            key, values = ("band",), []
        elif kind == "dc_if" and len(words) == 4 and words[1] in ("0", "1", "2"):
            key, values = ("dc_if", words[1]), words[2:]
        elif kind in ("lo_amp",) and len(words) == 3:
            key, values = (kind,), words[1:]
        elif kind in ("rf_emf",) and len(words) == 2:
            key, values = (kind,), words[1:]
        elif kind == "hold" and len(words) == 3:
            key, values = ("hold", words[1]), words[2:]
        elif (kind == "phase" and len(words) == 6 and words[2] in PROBES
              and words[3] in ("low", "if", "band")):
            key, values = ("phase", words[1], PROBES[words[2]], words[3]), words[4:]
        else:
            raise NoiseError(f"{where}: unparsed line {' '.join(words)!r}")
        if key in items:
            raise NoiseError(f"{where}: repeated item {' '.join(key)}")
        items[key] = [number(value, where) for value in values]
    return items


def need(items, key, path):
    if key not in items:
        raise NoiseError(f"{path}: no item {' '.join(key)}")
    return items[key]


def figures(path, hold_limit=1e-4):
    """Noise figure and its parts for both IF outputs of one band."""
    items = read(path)
    need(items, ("band",), path)
    rf_emf = need(items, ("rf_emf",), path)[0]
    if rf_emf <= 0:
        raise NoiseError(f"{path}: RF EMF is not positive")
    base = need(items, ("dc_if", "0"), path)
    cosine = need(items, ("dc_if", "1"), path)
    sine = need(items, ("dc_if", "2"), path)
    lo_amp = need(items, ("lo_amp",), path)
    source = 4 * BOLTZMANN * T_SOURCE * R_SOURCE
    result = {}
    for index, channel in enumerate(CHANNELS):
        # first-harmonic gain at zero IF, from the source EMF to the output
        gain_dc = math.hypot(cosine[index] - base[index], sine[index] - base[index]) / rf_emf
        if gain_dc <= 0:
            raise NoiseError(f"{path}: no conversion gain on {channel}")
        out_noise, band_noise, source_all, weight_if, weight_low = [], [], [], 0.0, 0.0
        for phase in range(PHASES):
            k = str(phase)
            error = need(items, ("hold", k), path)[0]
            if abs(error) > hold_limit:
                raise NoiseError(f"{path}: phase {k} held {error:g} V off its target")
            o_low, g_low = need(items, ("phase", k, f"out_{channel}", "low"), path)
            o_if, g_if = need(items, ("phase", k, f"out_{channel}", "if"), path)
            s_low, gs_low = need(items, ("phase", k, f"sense_{channel}", "low"), path)
            s_if, gs_if = need(items, ("phase", k, f"sense_{channel}", "if"), path)
            s_band, gs_band = need(items, ("phase", k, f"sense_{channel}", "band"), path)
            if min(gs_low, gs_if, gs_band) <= 0:
                raise NoiseError(f"{path}: phase {k} has no emitter-current transfer")
            # emitter current to output, through the frozen quad
            emitter_if = g_if / gs_if
            emitter_low = g_low / gs_low
            weight_if += emitter_if ** 2
            weight_low += emitter_low ** 2
            others = o_if ** 2 - (emitter_if * s_if) ** 2
            if others < 0:
                raise NoiseError(f"{path}: phase {k} has less output noise than its emitter path")
            out_noise.append(others)
            band_noise.append((emitter_if * s_band) ** 2)
            source_all.append((emitter_if * gs_band) ** 2 * source)
        if weight_low <= 0:
            raise NoiseError(f"{path}: no emitter transfer near DC on {channel}")
        # IF chain at 20 MHz against near DC
        gain = gain_dc * math.sqrt(weight_if / weight_low)
        # the deck's source resistor is noiseless, so its noise is added here
        signal = 2 * gain ** 2 * source
        others = sum(out_noise) / PHASES
        rf_stage = (sum(band_noise) + sum(source_all)) / PHASES
        result[channel] = {
            "nf_db": 10 * math.log10((others + rf_stage) / signal),
            "gain_db": 20 * math.log10(gain),
            "lo_mv": 1000 * lo_amp[index],
            "rf_share": rf_stage / (others + rf_stage),
            "harmonics_db": 10 * math.log10(sum(source_all) / PHASES / signal),
        }
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 2 or not folder or not os.path.isdir(folder):
        sys.exit("noise: error: usage: noise.py [FOLDER], or set SIGNOFF_DIR")
    try:
        bands = {band: figures(os.path.join(folder, f"noise_{band}.txt")) for band in BANDS}
    except NoiseError as error:
        sys.exit(f"noise: error: {error}")
    for band, channels in bands.items():
        for channel, values in channels.items():
            print(f"nf_dsb_{band}_db = {values['nf_db']:.4f}")
        for channel, values in channels.items():
            print(f"cg_source_{channel}_{band}_db = {values['gain_db']:.4f}")
            print(f"lo_base_{channel}_{band}_mv = {values['lo_mv']:.2f}")
            print(f"rf_stage_share_{channel}_{band} = {values['rf_share']:.4f}")
            print(f"harmonic_excess_{channel}_{band}_db = {values['harmonics_db']:.4f}")


if __name__ == "__main__":
    main()
