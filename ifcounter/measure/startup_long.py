"""Calibrated window against settled periods of I_cal."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import firing_times, rising_edges

TCNT_BITS = 15
WAKE_FIRINGS = 16
CAL_FIRINGS = 255
SETTLED_PERIODS = 100
CLOCK_HZ = 1e8

TCNT_COLUMNS = [f"v(tcnt{bit})" for bit in range(TCNT_BITS)]
COLUMNS = ["time", "v(fire)", "v(vdd)", "v(en)", "v(cal)", "v(cal_error)"] + TCNT_COLUMNS


def word(levels, supply):
    """Integer value of bit levels, least significant first, every bit at a clear level."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > 0.1 * supply) & (levels < 0.9 * supply)):
        raise MeasureError(f"tcnt bit levels {levels} are not clear")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level > supply / 2))


def measure(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    half = supply / 2

    enable = rising_edges(time, table["v(en)"], half)
    if enable.size != 1:
        raise MeasureError(f"en rose {enable.size} times, expected once")
    cal_ends = rising_edges(time, -table["v(cal)"], -half)
    if cal_ends.size != 1:
        raise MeasureError(f"cal fell {cal_ends.size} times, expected once")
    if table["v(cal_error)"][-1] > half:
        raise MeasureError("the controller flagged cal_error")

    # Average the last settled periods of I_cal before cal falls
    edges = firing_times(time, table["v(fire)"], table["v(vdd)"])
    edges = edges[(edges > enable[0]) & (edges < cal_ends[0])]
    if edges.size < WAKE_FIRINGS + CAL_FIRINGS:
        raise MeasureError(f"{edges.size} firings during calibration, need {WAKE_FIRINGS + CAL_FIRINGS}")
    settled = float(np.mean(np.diff(edges)[-SETTLED_PERIODS:]))

    tcnt = word([table[column][-1] for column in TCNT_COLUMNS], supply)
    expected = CAL_FIRINGS * settled * CLOCK_HZ
    return {
        "tcnt": float(tcnt),
        "tcnt_expected": expected,
        "settled_period_ns": settled * 1e9,
        "tcnt_error_pct": (tcnt / expected - 1) * 100,
        "cal_end_us": (cal_ends[0] - enable[0]) * 1e6,
    }


def main():
    report(measure(run_folder() / "startup_long.dat"))


if __name__ == "__main__":
    main_guard(main)
