"""Firing period at half of full scale."""

from . import main_guard, read_table, report, run_folder
from .firing import firing_times, settled_period

# Settled once every later period lies within 0.02% of the last, for at least three periods
TOLERANCE = 2e-4
LEAST_PERIODS = 3


def measure(path):
    table = read_table(path, ["time", "v(fire)", "v(vdd)"])
    edges = firing_times(table["time"], table["v(fire)"], table["v(vdd)"])
    period, periods, settled = settled_period(edges, TOLERANCE, LEAST_PERIODS)
    return {
        "period_half_ns": period * 1e9,
        "first_fire_us": edges[0] * 1e6,
        "period_spread_ns": (periods.max() - periods.min()) * 1e9,
        "settled_us": settled * 1e6,
    }


def main():
    report(measure(run_folder() / "channel.dat"))


if __name__ == "__main__":
    main_guard(main)
