#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Logic bench: model fit, then the controller testbenches
# ------------------------------------------------------------------------------
"""Command of the logic bench, run once by signoff at the typical corner.

Fits the model from this corner's block runs (tools/model_fit.py), then runs
the controller's reset test and its self-checking testbench around the model
(tools/logic_bench.py) and passes their figures on.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import spice_run  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        sys.exit("logic: error: SIGNOFF_DIR is not set or not a folder")
    try:
        params = model_fit.fit(folder, sweep=False)
    except (model_fit.FitError, spice_run.SpiceError, OSError) as error:
        sys.exit(f"logic: error: model fit: {error}")
    bench = os.path.join(spice_run.ROOT, "tools", "logic_bench.py")
    result = subprocess.run([sys.executable, bench, "--params", params,
                             "--dir", os.path.join(folder, "logic")])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
