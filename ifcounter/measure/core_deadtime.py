"""Dead time of ifc_core alone at full scale."""

from ifcounter.measure import MeasureError, main_guard, read_table, report, run_folder
from ifcounter.measure import deadtime

FULL_TABLE = "core_full.dat"
TRIP_TABLE = "core_trip.dat"

RUN_COLUMNS = ["time", "v(vint)", "v(vr)", "v(xdut.rst_gate)", "v(vdd)"]


def run_table(path):
    """The core's run under the column names of the channel's deadtime tables."""
    table = read_table(path, RUN_COLUMNS)
    return dict(zip(deadtime.RUN_COLUMNS, (table[name] for name in RUN_COLUMNS)))


def measure(folder):
    """Figures of the core_deadtime bench from the tables in folder."""
    trip, reference = deadtime.static_trip(read_table(folder / TRIP_TABLE, deadtime.TRIP_COLUMNS))
    full = deadtime.summary(deadtime.firings(run_table(folder / FULL_TABLE), trip))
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
