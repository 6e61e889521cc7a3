"""Integrating-node leakage from a DC sweep of the held level."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .leak import worst_leak

LEAST_LEVELS = 10
LEAST_SPAN = 0.4


def measure(path):
    table = read_table(path, ["v(vint)", "i(vhold)"])
    level, current = table["v(vint)"], table["i(vhold)"]
    if level.size < LEAST_LEVELS:
        raise MeasureError(f"{level.size} held levels, expected at least {LEAST_LEVELS}")
    if np.any(np.diff(level) <= 0):
        raise MeasureError("held level does not rise along the sweep")
    if level[-1] - level[0] < LEAST_SPAN:
        raise MeasureError(f"held levels span {level[-1] - level[0]:.3f} V, expected at least {LEAST_SPAN} V")

    return worst_leak(level, current)


def main():
    report(measure(run_folder() / "leak_mc.dat"))


if __name__ == "__main__":
    main_guard(main)
