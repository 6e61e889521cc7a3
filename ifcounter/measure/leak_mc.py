"""Integrating-node leakage from a DC sweep of the held level."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder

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

    # The source takes in what leaks into the node
    worst = int(np.argmax(np.abs(current)))
    return {
        "leak_na": abs(current[worst]) * 1e9,
        "leak_signed_na": current[worst] * 1e9,
        "leak_worst_level_v": level[worst],
        "leak_low_na": current[0] * 1e9,
        "leak_high_na": current[-1] * 1e9,
    }


def main():
    report(measure(run_folder() / "leak_mc.dat"))


if __name__ == "__main__":
    main_guard(main)
