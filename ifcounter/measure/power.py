"""Analog power at full scale, over whole firing periods."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import firing_times

SKIP_FIRINGS = 3
LEAST_PERIODS = 4

SOURCES = [("v(vdd)", "i(vdd)"), ("v(vr_s)", "i(vr_src)"), ("v(vref_s)", "i(vref_src)"), ("v(vbl_s)", "i(vbl_src)")]


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points inside the averaging window")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measure(path):
    columns = ["time", "v(fire)"] + [name for pair in SOURCES for name in pair]
    table = read_table(path, columns)
    time = table["time"]
    edges = firing_times(time, table["v(fire)"], table["v(vdd)"])
    if edges.size < SKIP_FIRINGS + LEAST_PERIODS + 1:
        raise MeasureError(f"{edges.size} firings, need {SKIP_FIRINGS + LEAST_PERIODS + 1}")
    start, stop = edges[SKIP_FIRINGS], edges[-1]

    # Sum the power that each source delivers
    delivered = {}
    for voltage, current in SOURCES:
        delivered[voltage] = max(0.0, average(time, -table[voltage] * table[current], start, stop))
    supply = delivered["v(vdd)"]

    # Take the DC load of each reference, drawn from vr and sunk into vbl
    vr_load = -average(time, table["i(vr_src)"], start, stop)
    vbl_sink = average(time, table["i(vbl_src)"], start, stop)
    return {
        "power_uw": sum(delivered.values()) * 1e6,
        "supply_power_uw": supply * 1e6,
        "supply_current_ua": supply / float(np.median(table["v(vdd)"])) * 1e6,
        "vr_load_ua": vr_load * 1e6,
        "vbl_sink_ua": vbl_sink * 1e6,
    }


def main():
    report(measure(run_folder() / "power.dat"))


if __name__ == "__main__":
    main_guard(main)
