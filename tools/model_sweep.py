#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_sweep.py  Model maps, LO-frequency sweep and LO-power curve
# ------------------------------------------------------------------------------
"""Command of the model_sweep bench of benches/model.toml, outside CI.

Fits the model with the LO-frequency sweep runs, runs the trim search with its
map, sweep and LO-power outputs, prints the rejection bandwidths and copies
the results to build/model/CORNER/ for the datasheet plots.
"""
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import spice_run  # noqa: E402
import trim  # noqa: E402

OUTPUTS = ("model_params.txt", "map.txt", "sweep.txt", "lo_curve.txt", "search.log")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not os.path.isdir(folder) or not corner:
        trim.fail("SIGNOFF_DIR or SIGNOFF_CORNER is not set")
    try:
        params = model_fit.fit(folder, sweep=True)
    except (model_fit.FitError, spice_run.SpiceError, OSError) as error:
        trim.fail(f"model fit: {error}")

    figures = trim.search(params, folder, ("map", "sweep", "lo_curve"))

    for band, _, _ in model_fit.BANDS:
        for name in ("var_code", "bal_code", "model_irr_db", "bandwidth_lo_hz", "bandwidth_hi_hz"):
            if f"{band}.{name}" not in figures:
                trim.fail(f"trim search gave no {band}.{name}")
        trim.show(f"var_code_{band}", figures[f"{band}.var_code"])
        trim.show(f"bal_code_{band}", figures[f"{band}.bal_code"])
        trim.show(f"model_irr_{band}_db", figures[f"{band}.model_irr_db"])
        trim.show(f"bandwidth_lo_{band}_ghz", figures[f"{band}.bandwidth_lo_hz"] / 1e9)
        trim.show(f"bandwidth_hi_{band}_ghz", figures[f"{band}.bandwidth_hi_hz"] / 1e9)

    target = os.path.join(spice_run.ROOT, "build", "model", corner)
    os.makedirs(target, exist_ok=True)
    for name in OUTPUTS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            trim.fail(f"{path} is missing")
        shutil.copy(path, os.path.join(target, name))


if __name__ == "__main__":
    main()
