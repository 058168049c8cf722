#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet plots from the model sweeps
# ------------------------------------------------------------------------------
"""Usage: datasheet_plots.py --model build/model --out doc
       datasheet_plots.py --trim-run build/signoff/iroise_quad.sim.mismatch --out doc

Reads the results that `make model-sweep` leaves in MODEL/CORNER/ and draws
the trim map, LO-frequency and LO-power plots of the datasheet into OUT.
With --trim-run it reads instead the run folders of a mismatch bench run
(`make trim-plot`) and draws each sample's image rejection before and after
its production trim.
"""
import argparse
import glob
import io
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("typical", "slow", "fast")
BANDS = ("2g4", "5g2")
BAND_TITLES = {"2g4": "2.4 GHz band", "5g2": "5.2 GHz band"}
COLOURS = {"typical": "black", "slow": "tab:blue", "fast": "tab:red"}
BAND_STYLES = {"2g4": "-", "5g2": "--"}
CENTRES_HZ = {"2g4": 2.4e9, "5g2": 5.2e9}

CODES = 16
MID_CODE = 8
LIMIT_DB = 30.0
MAP_RANGE_DB = (10.0, 50.0)
MAP_STEP_DB = 5.0
MAP_BANDS = round((MAP_RANGE_DB[1] - MAP_RANGE_DB[0]) / MAP_STEP_DB)
LO_DBM_STEPS = [0.5 * step for step in range(-12, 13)]
MARKED_LO_DBM = (-3.0, 3.0)

TRIM_TEMPS = (-20.0, 85.0)
TRIM_SAMPLES = 40
TRIM_COLOURS = {-20.0: "tab:blue", 85.0: "tab:red"}
YIELD_LIMIT_DB = 22.0

# The final sweep. A coarser one left from an earlier run must not be drawn.
SWEEP_POINTS = {"2g4": 13, "5g2": 17}

FIGURE_INCHES = (6.4, 4.0)
DPI = 100
PALETTE_COLOURS = 128
MAX_PNG_BYTES = 60000


class InputError(Exception):
    pass


def fail(message):
    sys.exit(f"datasheet_plots: error: {message}")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line_number}: '{text}' is not finite")
    return value


def code(text, path, line_number):
    value = number(text, path, line_number)
    if value != int(value) or not 0 <= value < CODES:
        raise InputError(f"{path}:{line_number}: '{text}' is not a code from 0 to {CODES - 1}")
    return int(value)


def table_lines(path, fields):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != fields or words[0] not in BANDS:
                raise InputError(f"{path}:{line_number}: unparsed line '{line.rstrip()}'")
            rows.append((line_number, words))
    return rows


def read_map(path):
    """IRR in dB by band, as grid[var][bal]."""
    rows = table_lines(path, 7)
    if len(rows) != len(BANDS) * CODES * CODES:
        raise InputError(f"{path}: {len(rows)} lines, expected {len(BANDS) * CODES * CODES}")
    grids = {band: [[None] * CODES for _ in range(CODES)] for band in BANDS}
    for line_number, words in rows:
        var_code = code(words[1], path, line_number)
        bal_code = code(words[2], path, line_number)
        grid = grids[words[0]]
        if grid[var_code][bal_code] is not None:
            raise InputError(f"{path}:{line_number}: codes {var_code}/{bal_code} appear twice")
        grid[var_code][bal_code] = number(words[3], path, line_number)
        for text in words[4:]:
            number(text, path, line_number)
    return grids


def read_sweep(path):
    """(f_lo_hz, irr_db) pairs by band, in frequency order."""
    rows = table_lines(path, 5)
    points = {band: [] for band in BANDS}
    for line_number, words in rows:
        values = [number(text, path, line_number) for text in words[1:]]
        points[words[0]].append((values[0], values[1]))
    for band in BANDS:
        if len(points[band]) != SWEEP_POINTS[band]:
            raise InputError(f"{path}: {len(points[band])} {band} points, expected {SWEEP_POINTS[band]}")
        frequencies = [f for f, _ in points[band]]
        if frequencies != sorted(set(frequencies)):
            raise InputError(f"{path}: {band} frequencies are not rising")
    return points


def read_lo_curve(path):
    """(lo_dbm, irr_db, cg_db) triples by band."""
    rows = table_lines(path, 6)
    if len(rows) != len(BANDS) * len(LO_DBM_STEPS):
        raise InputError(f"{path}: {len(rows)} lines, expected {len(BANDS) * len(LO_DBM_STEPS)}")
    points = {band: [] for band in BANDS}
    for line_number, words in rows:
        values = [number(text, path, line_number) for text in words[1:]]
        points[words[0]].append((values[0], values[1], values[4]))
    for band in BANDS:
        if [p for p, _, _ in points[band]] != LO_DBM_STEPS:
            raise InputError(f"{path}: {band} LO powers are not -6 to +6 dBm in 0.5 dB steps")
    return points


def read_search(path):
    """Chosen (var, bal) codes by band."""
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    figures = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            band, dot, _ = name.strip().partition(".")
            if not equals or not dot or band not in BANDS:
                raise InputError(f"{path}:{line_number}: unparsed line '{line.rstrip()}'")
            figures[name.strip()] = value.strip()
    chosen = {}
    for band in BANDS:
        pair = []
        for key in (f"{band}.var_code", f"{band}.bal_code"):
            if key not in figures:
                raise InputError(f"{path}: no {key}")
            pair.append(code(figures[key], path, key))
        chosen[band] = tuple(pair)
    return chosen


def read_corner(folder):
    return {
        "map": read_map(os.path.join(folder, "map.txt")),
        "sweep": read_sweep(os.path.join(folder, "sweep.txt")),
        "lo_curve": read_lo_curve(os.path.join(folder, "lo_curve.txt")),
        "codes": read_search(os.path.join(folder, "search.log")),
    }


def read_trim_run(folder):
    """{(band, temp): [(sample, before_db, after_db)]} from a mismatch run's folders."""
    runs = sorted(glob.glob(os.path.join(folder, "spec", "mismatch", "*", "")))
    if not runs:
        raise InputError(f"{folder} holds no mismatch run folders")
    samples = {(band, temp): [] for band in BANDS for temp in TRIM_TEMPS}
    for run in runs:
        sample = re.search(r"sample_(\d+)$", os.path.basename(os.path.dirname(run)))
        deck = os.path.join(run, "run.sp")
        temp = re.search(r"(?m)^\.temp\s+(\S+)", open(deck).read()) if os.path.isfile(deck) else None
        if not sample or not temp:
            raise InputError(f"{run}: no sample number or no .temp in run.sp")
        temp = number(temp.group(1), deck, 0)
        if temp not in TRIM_TEMPS:
            raise InputError(f"{run}: temperature {temp:g} C is not one of {TRIM_TEMPS}")
        log = os.path.join(run, "post.log")
        if not os.path.isfile(log):
            raise InputError(f"{log} is missing")
        figures = {}
        for line_number, line in enumerate(open(log), 1):
            name, equals, value = line.partition(" = ")
            if equals and not name.startswith("*"):
                figures.setdefault(name.strip(), number(value.strip(), log, line_number))
        for band in BANDS:
            for name in (f"irr_{band}_db", f"irr_trim_{band}_db"):
                if name not in figures:
                    raise InputError(f"{log}: no {name}")
            samples[(band, temp)].append((int(sample.group(1)), figures[f"irr_{band}_db"],
                                          figures[f"irr_trim_{band}_db"]))
    for key, entries in samples.items():
        if len(entries) != TRIM_SAMPLES:
            raise InputError(f"{folder}: {len(entries)} samples at {key[0]}, {key[1]:g} C, expected {TRIM_SAMPLES}")
        entries.sort()
    return samples


# ------------------------------------------------------------------------------
# Rejection bandwidth
# ------------------------------------------------------------------------------
def crossing(lower, upper):
    (f_a, irr_a), (f_b, irr_b) = lower, upper
    return f_a + (LIMIT_DB - irr_a) * (f_b - f_a) / (irr_b - irr_a)


def bandwidth(points, centre_hz):
    """30 dB edges around the swept point nearest the centre, interpolated
    linearly in dB. An edge is None where the sweep ends above the limit."""
    index = min(range(len(points)), key=lambda k: abs(points[k][0] - centre_hz))
    if points[index][1] < LIMIT_DB:
        return None
    low = high = None
    for k in range(index, 0, -1):
        if points[k - 1][1] < LIMIT_DB:
            low = crossing(points[k - 1], points[k])
            break
    for k in range(index, len(points) - 1):
        if points[k + 1][1] < LIMIT_DB:
            high = crossing(points[k], points[k + 1])
            break
    return low, high


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def new_figure(columns):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.subplots(1, columns, figsize=FIGURE_INCHES, dpi=DPI, layout="constrained")


# Antialiased curves make a full-colour PNG of this size close to 60 kB, so
# the image is written with an adaptive palette instead.
def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        palette = image.convert("RGB").quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT)
        palette.save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise InputError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    return size


def plot_frequency(results, path):
    figure, axes = new_figure(2)
    for panel, band in zip(axes, BANDS):
        for corner in CORNERS:
            points = results[corner]["sweep"][band]
            var_code, bal_code = results[corner]["codes"][band]
            panel.plot([f / 1e9 for f, _ in points], [irr for _, irr in points], marker="o", markersize=3,
                       color=COLOURS[corner], label=f"{corner}, codes {var_code}/{bal_code}")
        panel.axhline(LIMIT_DB, color="grey", linestyle="--", linewidth=1, label="30 dB limit")
        panel.set_title(BAND_TITLES[band])
        panel.set_xlabel("LO frequency (GHz)")
        panel.set_ylabel("Image rejection after trim (dB)")
        panel.set_ylim(bottom=0)
        panel.grid(True, linewidth=0.3)
        panel.legend(loc="lower center")
    return save(figure, path)


def plot_lo_power(results, path):
    figure, axes = new_figure(2)
    for corner in CORNERS:
        for band in BANDS:
            points = results[corner]["lo_curve"][band]
            lo_dbm = [p for p, _, _ in points]
            marked = [k for k, p in enumerate(lo_dbm) if p in MARKED_LO_DBM]
            for panel, column in zip(axes, (1, 2)):
                values = [point[column] for point in points]
                panel.plot(lo_dbm, values, color=COLOURS[corner], linestyle=BAND_STYLES[band],
                           marker="o", markersize=4, markevery=marked)
    for panel, label in zip(axes, ("Image rejection (dB)", "Conversion gain (dB)")):
        panel.axvspan(*MARKED_LO_DBM, color="0.93", zorder=0)
        panel.set_xlabel("LO power (dBm)")
        panel.set_ylabel(label)
        panel.grid(True, linewidth=0.3)
    axes[0].axhline(LIMIT_DB, color="grey", linestyle=":", linewidth=1)
    axes[0].set_ylim(bottom=0)
    axes[0].set_title("Image rejection, codes chosen at 0 dBm")
    axes[1].set_title("Conversion gain, RF at -40 dBm")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle=BAND_STYLES[band], label=BAND_TITLES[band])
                for band in BANDS]
    handles.append(Line2D([], [], color="grey", linestyle="", marker="o", markersize=4, label="-3 and +3 dBm"))
    handles.append(Line2D([], [], color="grey", linestyle=":", linewidth=1, label="30 dB limit"))
    axes[0].legend(handles=handles, loc="lower right")
    return save(figure, path)


def plot_map(corner, result, path):
    figure, axes = new_figure(2)
    image = None
    colours = plt.get_cmap("viridis", MAP_BANDS)
    for panel, band in zip(axes, BANDS):
        grid = result["map"][band]
        var_code, bal_code = result["codes"][band]
        image = panel.imshow(grid, origin="lower", cmap=colours, vmin=MAP_RANGE_DB[0], vmax=MAP_RANGE_DB[1],
                             extent=(-0.5, CODES - 0.5, -0.5, CODES - 0.5), interpolation="nearest")
        panel.contour(range(CODES), range(CODES), grid, levels=[LIMIT_DB], colors="white", linewidths=0.8)
        panel.plot([MID_CODE], [MID_CODE], linestyle="", marker="+", markersize=9, markeredgewidth=1.5,
                   color="white")
        panel.plot([bal_code], [var_code], linestyle="", marker="o", markersize=8, markerfacecolor="none",
                   markeredgecolor="red", markeredgewidth=1.5)
        handles = [Line2D([], [], linestyle="", marker="o", markersize=7, markerfacecolor="none",
                          markeredgecolor="red", markeredgewidth=1.5,
                          label=f"trim code {var_code}/{bal_code}: {grid[var_code][bal_code]:.1f} dB"),
                   Line2D([], [], linestyle="", marker="+", markersize=8, markeredgewidth=1.5, color="black",
                          label=f"mid code {MID_CODE}/{MID_CODE}: {grid[MID_CODE][MID_CODE]:.1f} dB"),
                   Line2D([], [], color="grey", linewidth=0.8, label="30 dB contour")]
        panel.set_title(f"{BAND_TITLES[band]}, {corner} corner")
        panel.set_xlabel("Balun code")
        panel.set_ylabel("Varactor code")
        panel.set_xticks([0, 4, 8, 12, 15])
        panel.set_yticks([0, 4, 8, 12, 15])
        panel.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.14), frameon=False)
    bar = figure.colorbar(image, ax=list(axes), extend="both", shrink=0.9)
    bar.set_label("Image rejection at LO 0 dBm (dB)")
    bar.set_ticks([MAP_RANGE_DB[0] + MAP_STEP_DB * k for k in range(MAP_BANDS + 1)])
    return save(figure, path)


def plot_trim(samples, path):
    figure, axes = new_figure(2)
    for panel, band in zip(axes, BANDS):
        for temp in TRIM_TEMPS:
            entries = samples[(band, temp)]
            shift = -0.15 if temp < 0 else 0.15
            index = [sample + shift for sample, _, _ in entries]
            panel.plot(index, [before for _, before, _ in entries], linestyle="", marker="o", markersize=3.5,
                       markerfacecolor="none", markeredgecolor=TRIM_COLOURS[temp], markeredgewidth=0.8)
            panel.plot(index, [after for _, _, after in entries], linestyle="", marker="o", markersize=3.5,
                       color=TRIM_COLOURS[temp])
        panel.axhline(LIMIT_DB, color="grey", linestyle=":", linewidth=1)
        panel.axhline(YIELD_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
        worst = min(after for temp in TRIM_TEMPS for _, _, after in samples[(band, temp)])
        panel.set_title(f"{BAND_TITLES[band]}, worst after trim {worst:.1f} dB")
        panel.set_xlabel("Mismatch sample")
        panel.set_ylabel("Image rejection (dB)")
        panel.set_xlim(0, TRIM_SAMPLES + 1)
        panel.set_ylim(bottom=15)
        panel.grid(True, linewidth=0.3)
    handles = [Line2D([], [], linestyle="", marker="o", markersize=4, markerfacecolor="none",
                      markeredgecolor="black", label="before trim (mid code)"),
               Line2D([], [], linestyle="", marker="o", markersize=4, color="black", label="after trim")]
    handles += [Line2D([], [], color=TRIM_COLOURS[temp], linewidth=2, label=f"{temp:g} C") for temp in TRIM_TEMPS]
    handles += [Line2D([], [], color="grey", linestyle=":", linewidth=1, label="30 dB after trim"),
                Line2D([], [], color="grey", linestyle="--", linewidth=0.8, label="22 dB before trim")]
    figure.legend(handles=handles, loc="outside lower center", ncol=len(handles))
    figure.suptitle("Mismatch bench, slow corner, 2.7 V, lo_core extracted", fontsize=9)
    return save(figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the model sweeps")
    parser.add_argument("--model", help="folder holding typical/, slow/ and fast/")
    parser.add_argument("--trim-run", help="output folder of a mismatch bench run")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args()
    if not os.path.isdir(args.out):
        fail(f"{args.out} is not a folder")
    if (args.model is None) == (args.trim_run is None):
        fail("give either --model or --trim-run")

    if args.trim_run:
        try:
            samples = read_trim_run(args.trim_run)
            path = os.path.join(args.out, "production_trim_slow.png")
            size = plot_trim(samples, path)
        except InputError as error:
            fail(str(error))
        print(f"{'band':<5} {'temp':>5} {'worst_before':>12} {'worst_after':>11}")
        for (band, temp), entries in samples.items():
            print(f"{band:<5} {temp:>5g} {min(e[1] for e in entries):>12.2f} {min(e[2] for e in entries):>11.2f}")
        print(f"{path}: {size} bytes")
        return

    try:
        results = {corner: read_corner(os.path.join(args.model, corner)) for corner in CORNERS}
        sizes = {}
        path = os.path.join(args.out, "irr_vs_lo_frequency.png")
        sizes[path] = plot_frequency(results, path)
        path = os.path.join(args.out, "irr_cg_vs_lo_power.png")
        sizes[path] = plot_lo_power(results, path)
        path = os.path.join(args.out, "trim_map_slow.png")
        sizes[path] = plot_map("slow", results["slow"], path)
    except InputError as error:
        fail(str(error))

    # summary for the datasheet text
    print(f"{'corner':<8} {'band':<5} {'codes':<6} {'trim_db':>7} {'mid_db':>7}  30 dB range (GHz)")
    for corner in CORNERS:
        for band in BANDS:
            var_code, bal_code = results[corner]["codes"][band]
            grid = results[corner]["map"][band]
            points = results[corner]["sweep"][band]
            edges = bandwidth(points, CENTRES_HZ[band])
            if edges is None:
                span = "none"
            else:
                low = f"{edges[0] / 1e9:.3f}" if edges[0] else f"below {points[0][0] / 1e9:.3f}"
                high = f"{edges[1] / 1e9:.3f}" if edges[1] else f"above {points[-1][0] / 1e9:.3f}"
                span = f"{low} to {high}"
            print(f"{corner:<8} {band:<5} {f'{var_code}/{bal_code}':<6} {grid[var_code][bal_code]:>7.2f} "
                  f"{grid[MID_CODE][MID_CODE]:>7.2f}  {span}")
    for path, size in sizes.items():
        print(f"{path}: {size} bytes")


if __name__ == "__main__":
    main()
