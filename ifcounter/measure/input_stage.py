"""Cascode gain and static bitline of ifc_input alone."""

from ifcounter.measure import main_guard, read_table, report, run_folder
from ifcounter.measure.bitline import PLACES, STATIC_COLUMNS, static_figures

COLUMNS = ["i-sweep", "v(bl)", "v(vint)", "v(xdut.gate)"]


def sweeps(folder):
    """The three static sweeps under the column names of the bitline bench."""
    result = {}
    for place in PLACES:
        table = read_table(folder / f"static_{place}.dat", COLUMNS)
        result[place] = dict(zip(STATIC_COLUMNS, (table[name] for name in COLUMNS)))
    return result


def measure(folder):
    reference, deviation, gain = static_figures(sweeps(folder))
    return {
        "cascode_gain": gain,
        "bl_static_mv": 1e3 * deviation,
        "bl_half_mv": 1e3 * reference,
    }


def main():
    report(measure(run_folder()))


if __name__ == "__main__":
    main_guard(main)
