"""Dead time of ifc_core alone at full scale."""

import numpy as np

from ifcounter.measure import MeasureError, main_guard, read_table, report, run_folder
from ifcounter.measure import deadtime

FULL_TABLE = "core_full.dat"
TRIP_TABLE = "core_trip.dat"

RUN_COLUMNS = ["time", "v(vint)", "v(vr)", "v(xdut.rst_gate)", "v(vdd)"]
TRIP_COLUMNS = ["time", "v(force)", "v(fire)", "v(vref)", "v(vdd)"]

# A first firing this close to the top of the ramp came from the enable, not from the trip
RAMP_EDGE = 2e-3


def renamed(path, columns, names):
    """The table at path under the column names of the channel's deadtime tables."""
    table = read_table(path, columns)
    return dict(zip(names, (table[name] for name in columns)))


def measure(folder):
    """Figures of the core_deadtime bench from the tables in folder."""
    ramp = renamed(folder / TRIP_TABLE, TRIP_COLUMNS, deadtime.TRIP_COLUMNS)
    trip, reference = deadtime.static_trip(ramp)
    if trip > np.max(ramp["v(vint_t)"]) - RAMP_EDGE:
        raise MeasureError(f"first firing at {trip * 1e3:.2f} mV, at the top of the trip ramp")

    full = deadtime.summary(deadtime.firings(renamed(folder / FULL_TABLE, RUN_COLUMNS, deadtime.RUN_COLUMNS), trip))
    if not full["period"] > 0:
        raise MeasureError(f"period {full['period']:.4g} s at full scale")
    return {
        "dead_ns": (full["delay"] + full["reset"]) * 1e9,
        "comp_delay_ns": full["delay"] * 1e9,
        "reset_ns": full["reset"] * 1e9,
        "trip_mv": (trip - reference) * 1e3,
        "period_ns": full["period"] * 1e9,
        "reset_error_mv": full["error"] * 1e3,
    }


def main():
    report(measure(run_folder()))


if __name__ == "__main__":
    main_guard(main)
