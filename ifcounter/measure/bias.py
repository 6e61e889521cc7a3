"""Bias branch currents of ifc_bias against their design values."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .ical import window_mean

# Design current of each branch, and the sign of its meter's reading.
# A source branch pushes current into its meter, a sink branch pulls it out.
BRANCHES = {
    "ota": ("i(vota)", 1e-6, 1),
    "cmp": ("i(vcmp)", 25e-6, 1),
    "inv": ("i(vinv)", 1e-6, -1),
    "dly": ("i(vdly)", 1e-6, -1),
    "kp": ("i(vkp)", 100e-9, -1),
}


def branch_errors(currents):
    """currents: {branch: amperes, signed as the branch delivers them} -> figures."""
    figures = {}
    errors = {}
    for branch, (_, design, _) in BRANCHES.items():
        if branch not in currents:
            raise MeasureError(f"no current for branch {branch}")
        current = currents[branch]
        if current <= 0:
            raise MeasureError(f"branch {branch} carries {current:.3g} A, the wrong way or nothing")
        errors[branch] = 100 * (current / design - 1)
        figures[f"{branch}_error_pct"] = errors[branch]
        figures[f"{branch}_ua"] = current * 1e6

    # worst branch, keeping its sign
    worst = max(errors, key=lambda branch: abs(errors[branch]))
    figures["error_pct"] = errors[worst]
    return figures


def measure(path):
    columns = [meter for meter, _, _ in BRANCHES.values()]
    table = read_table(path, ["time"] + columns)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    currents = {branch: sign * window_mean(time, table[meter]) for branch, (meter, _, sign) in BRANCHES.items()}
    return branch_errors(currents)


def main():
    report(measure(run_folder() / "bias.dat"))


if __name__ == "__main__":
    main_guard(main)
