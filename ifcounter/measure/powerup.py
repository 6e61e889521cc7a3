"""First firing after enable, from a supply ramp."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import ramp_enable, rising_edges

COLUMNS = ["time", "v(fire)", "v(vdd)", "v(ana_en)", "v(xdut.vbn)"]


def measure(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    supply, enable = ramp_enable(table, "v(ana_en)")

    fires = rising_edges(time, table["v(fire)"], supply / 2)
    early = fires[fires < enable]
    later = fires[fires > enable]
    if later.size == 0:
        raise MeasureError(f"no firing within {(time[-1] - enable) * 1e6:.1f} us of enable")
    return {
        "first_fire_us": (later[0] - enable) * 1e6,
        "early_fires": float(early.size),
        "vbn_mv": float(np.interp(later[0], time, table["v(xdut.vbn)"])) * 1e3,
    }


def main():
    report(measure(run_folder() / "powerup.dat"))


if __name__ == "__main__":
    main_guard(main)
