"""First firing after enable, and the calibration periods that follow."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import firing_times, rising_edges

FIRST_COUNTED = 16
SPREAD_PERIODS = 4
CAL_FIRINGS = 255
LEAST_FIRINGS = 28
SETTLED_PERIODS = 10


def measure(path):
    table = read_table(path, ["time", "v(fire)", "v(vdd)", "v(en)", "v(ana_en)", "v(cal)", "v(cal_error)"])
    time = table["time"]
    half = float(np.median(table["v(vdd)"])) / 2
    enable = rising_edges(time, table["v(en)"], half)
    if enable.size != 1:
        raise MeasureError(f"en rose {enable.size} times, expected once")
    edges = firing_times(time, table["v(fire)"], table["v(vdd)"])
    edges = edges[edges > enable[0]]
    if edges.size < LEAST_FIRINGS:
        raise MeasureError(f"{edges.size} firings after enable, need {LEAST_FIRINGS}")

    # Compare the first calibration periods with the settled ones at the end of the run
    # The I_cal loop settles with about 8 us after the bitline's dip, so the run lasts 40 us.
    periods = np.diff(edges)
    settled = float(np.mean(periods[-SETTLED_PERIODS:]))
    counted = periods[FIRST_COUNTED - 1:]
    first = counted[:SPREAD_PERIODS]
    at_last = time <= edges[-1]
    return {
        "first_fire_us": (edges[0] - enable[0]) * 1e6,
        "ana_en_us": (rising_edges(time, table["v(ana_en)"], half)[0] - enable[0]) * 1e6,
        "cal_period_ns": settled * 1e9,
        "cal_period_spread_pct": float((first.max() - first.min()) / settled) * 100,
        "cal_window_error_pct": float(np.sum(counted / settled - 1) / CAL_FIRINGS) * 100,
        "cal_high_at_last": float(table["v(cal)"][at_last][-1] > half),
        "cal_error_at_last": float(table["v(cal_error)"][at_last][-1] > half),
    }


def main():
    report(measure(run_folder() / "startup.dat"))


if __name__ == "__main__":
    main_guard(main)
