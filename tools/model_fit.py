#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_fit.py  Block runs and fit of the real-number model
# ------------------------------------------------------------------------------
"""Block runs at one corner and the model's parameter file.

Usage: model_fit.py --dir DIR [--sweep]

Runs, in DIR and on $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the LO-only front
over the code grid and LO power (benches/model/lo_grid.sp), the quad law
(quad_law.sp), the IF amplifiers in AC (if_ac.sp), the RF stage at two levels
(mixer_compression.sp) and one front run through the RF stage at the mid code
(front.sp). With --sweep it adds LO-only runs across each band
(lo_sweep.sp). Writes DIR/model_params.txt and prints nothing on success.
"""
import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
import spice_run  # noqa: E402

F_IF = post.F_IF
BANDS = (("2g4", 2.4e9, 1), ("5g2", 5.2e9, -1))
GRID = (0, 8, 15)
QUAD_DI = 20e-6


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs and their lines
# ------------------------------------------------------------------------------
def run_deck(deck, folder, name):
    path = spice_run.prepare(deck, folder, f"{name}.cir")
    return spice_run.run(path)


def tagged(lines, tag, fields):
    """Rows of a deck's echo lines that start with tag, as numbers."""
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise FitError(f"unparsed '{tag}' line: {line}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"unparsed '{tag}' line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"non-finite value in '{tag}' line: {line}")
        rows.append(values)
    return rows


def band_of(f_lo):
    for band, frequency, sense in BANDS:
        if abs(f_lo - frequency) < 1e3:
            return band, sense
    raise FitError(f"LO frequency {f_lo:g} belongs to no band")


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


def lo_point(values, sense):
    """Amplitudes in mV and quadrature error of one pair of LO fundamentals.

    The IF phase of a channel is the RF phase less its LO phase, so the IF
    phase error at the quad outputs is sense (arg Q - arg I) - 90 at the LO.
    """
    zi = complex(values[0], values[1])
    zq = complex(values[2], values[3])
    if abs(zi) == 0 or abs(zq) == 0:
        raise FitError("no LO at a quad")
    error = wrap(sense * math.degrees(cmath.phase(zq / zi)) - 90.0)
    return abs(zi) * 1e3, abs(zq) * 1e3, error


# ------------------------------------------------------------------------------
# Quad law
# ------------------------------------------------------------------------------
def switching_fundamental(amplitude, scale, points=256):
    """k(A) = (1/pi) integral of tanh(A cos t / 2 Vq) cos t over a period."""
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * (index + 0.5) / points
        total += math.tanh(amplitude * math.cos(angle) / (2 * scale)) * math.cos(angle)
    return 2 * total / points


def fit_quad_law(points):
    """Vq that best fits log K = log c + log k(A / Vq), c free."""
    def residual(log_scale):
        scale = math.exp(log_scale)
        logs = [math.log(gain) - math.log(switching_fundamental(amp, scale)) for amp, gain in points]
        offset = sum(logs) / len(logs)
        return sum((value - offset) ** 2 for value in logs)

    low, high = math.log(2.0), math.log(500.0)
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fa, fb = residual(a), residual(b)
    for _ in range(80):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = residual(a)
        else:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = residual(b)
    log_scale = (low + high) / 2
    if log_scale < math.log(2.5) or log_scale > math.log(450.0):
        raise FitError(f"quad law fit ran to its bound (Vq {math.exp(log_scale):.3g} mV)")
    rms = math.sqrt(residual(log_scale) / len(points))
    return math.exp(log_scale), rms


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit(folder, sweep):
    params = [("corner", os.environ.get("SIGNOFF_CORNER") or "unnamed")]
    notes = []

    # LO grid and LO power
    lines = run_deck("benches/model/lo_grid.sp", folder, "lo_grid")
    seen = set()
    for f_lo, var, bal, power, *values in tagged(lines, "lo", 8):
        band, sense = band_of(f_lo)
        amp_i, amp_q, error = lo_point(values, sense)
        if power == 0:
            key = f"{band}.lo.{int(var)}.{int(bal)}"
        else:
            key = f"{band}.lo_power.{'m3' if power < 0 else 'p3'}"
        if key in seen:
            raise FitError(f"lo_grid repeats {key}")
        seen.add(key)
        params += [(f"{key}.amp_i_mv", amp_i), (f"{key}.amp_q_mv", amp_q), (f"{key}.phase_err_deg", error)]
    expected = {f"{band}.lo.{v}.{a}" for band, _, _ in BANDS for v in GRID for a in GRID}
    expected |= {f"{band}.lo_power.{p}" for band, _, _ in BANDS for p in ("m3", "p3")}
    if seen != expected:
        raise FitError(f"lo_grid lacks {sorted(expected - seen)}")
    for band, f_lo, _ in BANDS:
        params.insert(1, (f"{band}.f_lo_hz", f_lo))

    # quad law, both signs of the emitter imbalance
    runs = {}
    lines = run_deck("benches/model/quad_law.sp", folder, "quad_law")
    for f_lo, amp, sign, lr, li, out_r, out_i in tagged(lines, "quad", 7):
        runs.setdefault((f_lo, amp), {})[int(sign)] = (complex(lr, li), complex(out_r, out_i))
    for band, f_lo, _ in BANDS:
        points = []
        for (frequency, _), pair in sorted(runs.items()):
            if abs(frequency - f_lo) > 1e3:
                continue
            if set(pair) != {1, -1}:
                raise FitError(f"quad_law lacks a sign at {frequency:g} Hz")
            amplitude = (abs(pair[1][0]) + abs(pair[-1][0])) / 2 * 1e3
            gain = abs(pair[1][1] - pair[-1][1]) / (4 * QUAD_DI)
            points.append((amplitude, gain))
        if len(points) < 4:
            raise FitError(f"quad_law has {len(points)} amplitudes at {band}")
        scale, rms = fit_quad_law(points)
        params.append((f"{band}.quad.vq_mv", scale))
        notes.append(f"{band} quad law: Vq {scale:.4g} mV, rms error {rms * 100:.2g} % "
                     f"over {points[0][0]:.0f} to {points[-1][0]:.0f} mV")

    # IF amplifiers
    rows = tagged(run_deck("benches/model/if_ac.sp", folder, "if_ac"), "if", 5)
    if sorted(int(row[0]) for row in rows) != [0, 1]:
        raise FitError("if_ac lacks a band")
    for state, ir, ii, qr, qi in rows:
        band = BANDS[int(state)][0]
        h_i, h_q = complex(ir, ii), complex(qr, qi)
        crossing = 180.0 if state else 0.0
        params += [(f"{band}.if.gain_i_db", 20 * math.log10(abs(h_i))),
                   (f"{band}.if.gain_q_db", 20 * math.log10(abs(h_q))),
                   (f"{band}.if.phase_diff_deg",
                    wrap(math.degrees(cmath.phase(h_i)) - math.degrees(cmath.phase(h_q)) - crossing))]

    # RF stage compression
    rows = {int(row[0]): row for row in tagged(run_deck("benches/model/mixer_compression.sp", folder, "mixer"), "mix", 7)}
    if sorted(rows) != [-40, -20]:
        raise FitError("mixer_compression lacks a level")
    gains = {}
    for level, row in rows.items():
        pin = abs(complex(row[1], row[2]))
        gains[level] = (pin, (abs(complex(row[3], row[4])) + abs(complex(row[5], row[6]))) / 2 / pin)
    (v_small, g_small), (v_large, g_large) = gains[-40], gains[-20]
    params.append(("mix.compression_per_v2", (g_large / g_small - 1) / (v_large ** 2 - v_small ** 2)))

    # front run through the RF stage at the mid code
    run_deck("benches/model/front.sp", folder, "front")
    for band, f_lo, sense in BANDS:
        figures = post.irr(os.path.join(folder, f"rec_{band}.txt"), sense, f_lo + F_IF)
        params += [(f"{band}.front.gain_ratio_db", figures["gain_ratio_db"]),
                   (f"{band}.front.phase_err_deg", figures["phase_error_deg"]),
                   (f"{band}.front.cg_i_db", 20 * math.log10(figures["amp_i"] / figures["amp_ref"])),
                   (f"{band}.front.cg_q_db", 20 * math.log10(figures["amp_q"] / figures["amp_ref"]))]

    # LO-frequency sweep at the mid code
    if sweep:
        counts = {}
        for f_lo, band_index, *values in tagged(run_deck("benches/model/lo_sweep.sp", folder, "lo_sweep"), "sweep", 6):
            band, _, sense = BANDS[int(band_index)]
            amp_i, amp_q, error = lo_point(values, sense)
            k = counts.get(band, 0)
            counts[band] = k + 1
            params += [(f"{band}.sweep.{k}.f_lo_hz", f_lo), (f"{band}.sweep.{k}.amp_i_mv", amp_i),
                       (f"{band}.sweep.{k}.amp_q_mv", amp_q), (f"{band}.sweep.{k}.phase_err_deg", error)]
        if sorted(counts) != ["2g4", "5g2"]:
            raise FitError("lo_sweep lacks a band")

    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write("# model_params.txt  written by tools/model_fit.py from this corner's block runs\n")
        for note in notes:
            handle.write(f"# {note}\n")
        for name, value in params:
            handle.write(f"{name} {value}\n" if isinstance(value, str) else f"{name} {value:.9g}\n")
    return os.path.join(folder, "model_params.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True)
    parser.add_argument("--sweep", action="store_true")
    args = parser.parse_args()
    os.makedirs(args.dir, exist_ok=True)
    try:
        fit(os.path.abspath(args.dir), args.sweep)
    except (FitError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"model_fit: error: {error}")


if __name__ == "__main__":
    main()
