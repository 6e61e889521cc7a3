"""Firing regularity of the channel at one fraction of full scale."""

import os

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import rising_edges, settled_period

COLUMNS = ["time", "v(fire)", "v(vdd)", "v(xdut.xcore.rst_gate)"]

# Shortest reset that the one-shot is designed for, 1.8 ns at the fast corner, less a margin for wiring
RESET_MIN_NS = 1.5
STEADY_PERIODS = 3
# Settled once every later period lies within 0.02% of the last
TOLERANCE = 2e-4
END_TOLERANCE = 1e-3


def falling_edges(time, signal, threshold):
    """Times where signal crosses threshold downwards."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def firings(time, fire, gate, supply):
    """Reset starts with their releases, and fire edges.

    The gate is low while the channel is disabled, so a release before the first start is dropped,
    and so is a reset still open at the end of the run.
    """
    threshold = supply / 2
    starts = falling_edges(time, gate, threshold)
    releases = rising_edges(time, gate, threshold)
    fires = rising_edges(time, fire, threshold)
    if starts.size == 0:
        raise MeasureError("the reset gate never falls")

    releases = releases[releases > starts[0]]
    starts = starts[:releases.size]
    if starts.size == 0:
        raise MeasureError("no reset is released")
    if np.any(releases <= starts) or np.any(starts[1:] <= releases[:-1]):
        raise MeasureError("reset starts and releases do not alternate")
    return starts, releases, fires


def pulse_faults(starts, releases, fires, reset_min):
    """Count firings whose window holds other than one fire edge, and runt resets.

    Firing k owns the fire edges after the release of firing k - 1, up to its own release.
    """
    bounds = np.concatenate(([-np.inf], releases))
    counts = np.histogram(fires[fires <= releases[-1]], bins=bounds)[0]
    extra_windows = int(np.count_nonzero(counts != 1))
    runts = int(np.count_nonzero(releases - starts < reset_min))
    return extra_windows + runts


def measure(path, t_stop):
    table = read_table(path, COLUMNS)
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    if not 0.5 < supply < 2.0:
        raise MeasureError(f"supply of {supply} V is out of range")

    completed = 1.0 if time[-1] >= t_stop * (1 - END_TOLERANCE) else 0.0
    starts, releases, fires = firings(time, table["v(fire)"], table["v(xdut.xcore.rst_gate)"], supply)
    if starts.size < STEADY_PERIODS + 2:
        raise MeasureError(f"{starts.size} firings, need {STEADY_PERIODS + 2}")

    faults = pulse_faults(starts, releases, fires, RESET_MIN_NS * 1e-9)
    period, _, settled = settled_period(starts, TOLERANCE, STEADY_PERIODS)
    widths = (releases - starts)[starts >= settled]
    return {
        "completed": completed,
        "pulse_faults": float(faults),
        "firings": float(starts.size),
        "period_ns": period * 1e9,
        "reset_ns": float(np.mean(widths)) * 1e9,
        "reset_min_ns": float(np.min(releases - starts)) * 1e9,
        "settled_us": settled * 1e6,
    }


def stop_time():
    """End time of the run, from the fraction that signoff sets for it."""
    fraction = os.environ.get("SIGNOFF_FRAC")
    if fraction is None:
        raise MeasureError("SIGNOFF_FRAC is not set")
    try:
        fraction = float(fraction)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FRAC of {fraction!r} is not a number") from None
    if not 0 < fraction <= 2:
        raise MeasureError(f"fraction {fraction} is out of range")
    return 10e-6 + 5 * 0.5e-6 / fraction


def main():
    report(measure(run_folder() / "sweep.dat", stop_time()))


if __name__ == "__main__":
    main_guard(main)
