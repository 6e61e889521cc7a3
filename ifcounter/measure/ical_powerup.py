"""Calibration window on I_cal from a supply ramp."""

import os

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import ramp_enable

COLUMNS = ["time", "v(vdd)", "v(cal)", "v(vbn)", "v(nref)", "i(vbl_hold)"]
WAKE_FIRINGS = 16
CAL_FIRINGS = 255
SETTLED_US = 20.0
SETTLED_DRIFT_PCT = 0.005

# Channel figures of each corner, from the extracted channel: the period at 50% of
# full scale and the dead time (channel and deadtime benches) give the charge per
# firing, and the powerup bench gives the first firing after enable (at the revision
# that wrote these figures, with the drawn top's wiring of cells/ifc_channel.spice).
CHANNEL = {
    "typ": {"period_half_ns": 845.7, "dead_ns": 5.93, "first_fire_us": 4.92},
    "slow": {"period_half_ns": 919.75, "dead_ns": 7.37, "first_fire_us": 6.52},
    "fast": {"period_half_ns": 774.4, "dead_ns": 5.55, "first_fire_us": 4.36},
}
FULL_SCALE_A = 1e-6


def firing_times(time, current, start, charge, dead, count):
    """Times of count firings, the first at start, each later one when the current has
    delivered charge after the dead time that follows the one before."""
    delivered = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    firings = [start]
    for _ in range(count - 1):
        released = firings[-1] + dead
        target = np.interp(released, time, delivered) + charge
        if target > delivered[-1]:
            raise MeasureError(f"the run ends after {len(firings)} firings, need {count}")
        firings.append(float(np.interp(target, delivered, time)))
    return np.array(firings)


def measure(path, channel):
    table = read_table(path, COLUMNS)
    time = table["time"]
    _, enable = ramp_enable(table, "v(cal)")

    # Take the settled I_cal from the end of the run, and require it to be flat
    current = -table["i(vbl_hold)"]
    tail = time > time[-1] - SETTLED_US * 1e-6
    middle = (time > time[-1] - 2 * SETTLED_US * 1e-6) & ~tail
    if time[-1] - enable < 3 * SETTLED_US * 1e-6 or np.count_nonzero(middle) < 2:
        raise MeasureError("the run is too short to show a settled I_cal")
    settled = float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    before = float(np.trapezoid(current[middle], time[middle]) / (time[middle][-1] - time[middle][0]))
    if not 0.5 * FULL_SCALE_A < settled < 2 * FULL_SCALE_A:
        raise MeasureError(f"settled I_cal of {settled * 1e6:.4g} uA is out of range")
    drift = (settled / before - 1) * 100
    if abs(drift) > SETTLED_DRIFT_PCT:
        raise MeasureError(f"I_cal still drifts by {drift:.4f}% over the last {SETTLED_US:g} us")

    # Place the firings by the firing law of the channel at this corner
    dead = channel["dead_ns"] * 1e-9
    charge = 0.5 * FULL_SCALE_A * (channel["period_half_ns"] * 1e-9 - dead)
    start = enable + channel["first_fire_us"] * 1e-6
    after = time >= enable
    firings = firing_times(time[after], current[after], start, charge, dead, WAKE_FIRINGS + CAL_FIRINGS)
    window = firings[-1] - firings[WAKE_FIRINGS - 1]
    settled_window = CAL_FIRINGS * (charge / settled + dead)

    at_wake = float(np.interp(firings[WAKE_FIRINGS - 1], time, current))
    return {
        "cal_window_error_pct": (window / settled_window - 1) * 100,
        "ical_at_wake_pct": (at_wake / settled - 1) * 100,
        "settled_ical_ua": settled * 1e6,
        "window_end_us": (firings[-1] - enable) * 1e6,
        "vbn_mv": float(table["v(vbn)"][-1]) * 1e3,
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CHANNEL:
        raise MeasureError(f"no channel figures for corner '{corner}'")
    report(measure(run_folder() / "ical_powerup.dat", CHANNEL[corner]))


if __name__ == "__main__":
    main_guard(main)
