"""Bitline response to column-current steps."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import rising_edges

COLUMNS = ["time", "v(bl)", "i(vcol_meter)"]

# band of the bitline regulation row, and the span that gives the settled 50% level
BAND = 5e-3
SETTLED_SPAN = 5e-6


def step_times(time, current):
    """Times of the 0 -> 50% and 50 -> 100% steps, at a quarter and three quarters of the top current."""
    top = float(np.max(current))
    if top <= 0:
        raise MeasureError("the column current never rises")
    half = rising_edges(time, current, 0.25 * top)
    full = rising_edges(time, current, 0.75 * top)
    if half.size != 1 or full.size != 1 or full[0] <= half[0]:
        raise MeasureError(f"expected one step to 50% and a later one to 100%, found {half.size} and {full.size}")
    return float(half[0]), float(full[0])


def settled_level(time, bitline, stop):
    """Median bitline over the span before stop."""
    inside = (time >= stop - SETTLED_SPAN) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points before the step to settle on a level")
    return float(np.median(bitline[inside]))


def response(time, bitline, reference, start, stop):
    """(largest excursion from reference with its sign, time from start until it stays within BAND)."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points after the step")
    error = bitline[inside] - reference
    worst = float(error[np.argmax(np.abs(error))])
    outside = np.nonzero(np.abs(error) > BAND)[0]
    if outside.size == 0:
        return worst, 0.0
    if outside[-1] == error.size - 1:
        raise MeasureError(f"the bitline is still {1e3 * error[-1]:.2f} mV off its 50% level at the end of the step")
    return worst, float(time[inside][outside[-1] + 1] - start)


def measure(path):
    table = read_table(path, COLUMNS)
    time, bitline = table["time"], table["v(bl)"]
    half, full = step_times(time, table["i(vcol_meter)"])
    level = settled_level(time, bitline, full)
    half_dev, half_time = response(time, bitline, level, half, full)
    full_dev, full_time = response(time, bitline, level, full, time[-1] + 1e-12)
    return {
        "level_mv": 1e3 * level,
        "half_dev_mv": 1e3 * half_dev,
        "half_recover_us": 1e6 * half_time,
        "full_dev_mv": 1e3 * full_dev,
        "full_recover_us": 1e6 * full_time,
    }


def main():
    report(measure(run_folder() / "bitline_step.dat"))


if __name__ == "__main__":
    main_guard(main)
