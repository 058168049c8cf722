#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  Trim bench: model fit, trim search, macro at the codes
# ------------------------------------------------------------------------------
"""Command of the trim bench, run once a corner by signoff.

Fits the model from this corner's block runs (tools/model_fit.py), runs the
model's trim search (build/model/trim_search.vvp) at LO 0 dBm, then simulates
the whole macro on transistors at the chosen codes (benches/trim.sp) and
prints its image rejection, the model's gain error and the model's image
rejection at LO -3 and +3 dBm with those codes. Works in $SIGNOFF_DIR.

With --lo-power-check (benches/model.toml, outside CI) the macro runs
instead at the LO power where the model's rejection with those codes is
lowest, so that the model's worst case is seen on transistors.
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import post  # noqa: E402
import spice_run  # noqa: E402

SEARCH = os.path.join(spice_run.ROOT, "build", "model", "trim_search.vvp")


def fail(message):
    sys.exit(f"trim: error: {message}")


def show(name, value):
    if value is None or not math.isfinite(value):
        fail(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def search(params, folder, outputs=("map",)):
    """Figures of the model's trim search, by name; outputs are its files."""
    if not os.path.isfile(SEARCH):
        fail(f"{SEARCH} is missing, run 'make model'")
    command = ["vvp", "-n", SEARCH, f"+model_params={params}"]
    command += [f"+{name}={os.path.join(folder, name + '.txt')}" for name in outputs]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "search.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"trim search failed: {result.stderr.strip() or result.stdout.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            fail(f"unparsed line from the trim search: {line}")
    return figures


def main():
    check = sys.argv[1:] == ["--lo-power-check"]
    if sys.argv[1:] and not check:
        fail("usage: trim.py [--lo-power-check]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not set or not a folder")
    try:
        params = model_fit.fit(folder, sweep=False)
    except (model_fit.FitError, spice_run.SpiceError, OSError) as error:
        fail(f"model fit: {error}")

    model = search(params, folder)
    codes = {}
    for band, _, _ in model_fit.BANDS:
        for kind in ("var", "bal"):
            name = f"{band}.{kind}_code"
            if name not in model or model[name] != int(model[name]) or not 0 <= model[name] <= 15:
                fail(f"trim search gave no valid {name}")
            codes[f"{kind}_{band}"] = int(model[name])

    # macro on transistors at the chosen codes
    replace = {rf"^\.param\s+{name}\s*=": f".param {name} = {code}" for name, code in codes.items()}
    if check:
        cases = [(model.get(f"{band}.model_irr_lo_{end}_db"), power)
                 for band, _, _ in model_fit.BANDS for end, power in (("m3", -3), ("p3", 3))]
        if any(value is None for value, _ in cases):
            fail("trim search gave no LO-power figures")
        lo_dbm = min(cases)[1]
        replace[r"^\.param\s+lo_dbm\s*="] = f".param lo_dbm    = {lo_dbm}"
        show("check_lo_dbm", lo_dbm)
    try:
        deck = spice_run.prepare("benches/trim.sp", folder, "trim.cir", replace)
        spice_run.run(deck)
    except (spice_run.SpiceError, OSError) as error:
        fail(str(error))

    errors = []
    for band, f_lo, _ in model_fit.BANDS:
        figures = post.irr(os.path.join(folder, f"rec_{band}.txt"), 1, f_lo + post.F_IF)
        gain = 20 * math.log10(min(figures["amp_i"], figures["amp_q"]) / figures["amp_ref"])
        for name in ("model_irr_db", "model_irr_lo_m3_db", "model_irr_lo_p3_db", "model_irr_mid_db",
                     "model_cg_db", "model_phase_err_deg", "model_gain_ratio_db"):
            if f"{band}.{name}" not in model:
                fail(f"trim search gave no {band}.{name}")
        show(f"var_code_{band}", codes[f"var_{band}"])
        show(f"bal_code_{band}", codes[f"bal_{band}"])
        show(f"irr_{band}_db", figures["irr_db"])
        show(f"phase_error_{band}_deg", figures["phase_error_deg"])
        show(f"gain_ratio_{band}_db", figures["gain_ratio_db"])
        show(f"cg_{band}_db", gain)
        show(f"model_irr_{band}_db", model[f"{band}.model_irr_db"])
        show(f"model_irr_mid_{band}_db", model[f"{band}.model_irr_mid_db"])
        show(f"model_phase_error_{band}_deg", model[f"{band}.model_phase_err_deg"])
        show(f"model_gain_ratio_{band}_db", model[f"{band}.model_gain_ratio_db"])
        show(f"model_cg_{band}_db", model[f"{band}.model_cg_db"])
        if check:
            show(f"model_irr_lo_m3_{band}_db", model[f"{band}.model_irr_lo_m3_db"])
            show(f"model_irr_lo_p3_{band}_db", model[f"{band}.model_irr_lo_p3_db"])
            continue
        # both LO-power ends with the 0 dBm codes, judged together
        show("model_irr_lo_pm3_db", model[f"{band}.model_irr_lo_m3_db"])
        show("model_irr_lo_pm3_db", model[f"{band}.model_irr_lo_p3_db"])
        errors.append(abs(model[f"{band}.model_cg_db"] - gain))
    if not check:
        show("cg_error_db", max(errors))


if __name__ == "__main__":
    main()
