"""Calibration window from a supply ramp against the settled window."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import firing_times, ramp_enable

COLUMNS = ["time", "v(fire)", "v(vdd)", "v(ana_en)", "v(xdut.vbn)"]
WAKE_FIRINGS = 16
CAL_FIRINGS = 255
SETTLED_PERIODS = 100


def measure(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    supply, enable = ramp_enable(table, "v(ana_en)")

    # Count firings after enable as the controller does
    edges = firing_times(time, table["v(fire)"], np.full_like(time, supply))
    edges = edges[edges > enable]
    last = WAKE_FIRINGS + CAL_FIRINGS
    if edges.size < last + 2 * SETTLED_PERIODS:
        raise MeasureError(f"{edges.size} firings after enable, need {last + 2 * SETTLED_PERIODS}")
    window = edges[last - 1] - edges[WAKE_FIRINGS - 1]

    # Settled periods from the end of the run, with the drift against the hundred before
    periods = np.diff(edges)
    settled = float(np.mean(periods[-SETTLED_PERIODS:]))
    before = float(np.mean(periods[-2 * SETTLED_PERIODS:-SETTLED_PERIODS]))
    return {
        "first_fire_us": (edges[0] - enable) * 1e6,
        "window_end_us": (edges[last - 1] - enable) * 1e6,
        "settled_period_ns": settled * 1e9,
        "settled_drift_pct": (settled / before - 1) * 100,
        "cal_window_error_pct": (window / (CAL_FIRINGS * settled) - 1) * 100,
        "wake_period_error_pct": (periods[WAKE_FIRINGS - 1] / settled - 1) * 100,
    }


def main():
    report(measure(run_folder() / "powerup_long.dat"))


if __name__ == "__main__":
    main_guard(main)
