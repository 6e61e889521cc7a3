"""Code error of a window after a column-current step."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder
from .firing import firing_times, rising_edges, settled_period

COLUMNS = ["time", "v(fire)", "v(vdd)", "v(xdut.vint)", "i(vstep_meter)"]

# SETTLE of the controller, 200 cycles of the 100 MHz clock
SETTLE = 2e-6
TOLERANCE = 2e-4
LEAST_PERIODS = 2
START_SPACING = 0.05e-6


def step_time(time, current):
    """Time at which the added column current crosses half of its step."""
    first, last = float(current[0]), float(current[-1])
    if abs(last - first) < 1e-9:
        raise MeasureError("the column current does not step")
    crossings = rising_edges(time, (np.asarray(current, dtype=float) - first) / (last - first), 0.5)
    if crossings.size != 1:
        raise MeasureError(f"the column current steps {crossings.size} times")
    return float(crossings[0])


class Phase:
    """Continuous firing count from the fire edges and the integrating node between them.

    Each ramp runs from the node's highest point soon after one fire edge to its lowest point before the next, and
    the node's fall across it counts as the share of one firing. The count holds during the reset, so it
    rises by exactly one from one fire edge to the next.
    """

    def __init__(self, time, node, fires):
        self.time = np.asarray(time, dtype=float)
        self.node = np.asarray(node, dtype=float)
        self.fires = np.asarray(fires, dtype=float)
        if self.fires.size < 2:
            raise MeasureError(f"{self.fires.size} firings, need two to hold a ramp")
        self.tops, self.top_levels, self.end_levels = [], [], []
        for start, end in zip(self.fires[:-1], self.fires[1:]):
            inside = np.nonzero((self.time > start) & (self.time < end))[0]
            early = inside[self.time[inside] <= (start + end) / 2]
            if early.size < 2:
                raise MeasureError(f"no samples of the node between the fire edges at {start * 1e6:.3f} us and "
                                   f"{end * 1e6:.3f} us")
            top = early[np.argmax(self.node[early])]
            level = float(np.min(self.node[top:inside[-1] + 1]))
            if self.node[top] - level < 1e-3:
                raise MeasureError(f"the node does not fall before the fire edge at {end * 1e6:.3f} us")
            self.tops.append(self.time[top])
            self.top_levels.append(self.node[top])
            self.end_levels.append(level)

    def __call__(self, moment):
        count = int(np.searchsorted(self.fires, moment, side="right"))
        if count < 1 or count >= self.fires.size:
            raise MeasureError(f"{moment * 1e6:.3f} us lies outside the fire edges of the run")
        ramp = count - 1
        if moment <= self.tops[ramp]:
            return float(count)
        level = float(np.interp(moment, self.time, self.node))
        share = (self.top_levels[ramp] - level) / (self.top_levels[ramp] - self.end_levels[ramp])
        return count + float(np.clip(share, 0, 1))


def window_error(phase, start, period, settled):
    """Firings that a window opening at start counts beyond the settled train.

    The window is taken as a whole number of settled periods reaching past the time at which the train settled,
    so the error equals the change of the phase offset that any longer window would see.
    """
    turns = max(1, int(np.ceil((settled - start) / period)))
    return phase(start + turns * period) - phase(start) - turns


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def measure(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    fires = firing_times(time, table["v(fire)"], table["v(vdd)"])
    step = step_time(time, table["i(vstep_meter)"])
    if np.count_nonzero(fires < step) < 2:
        raise MeasureError("fewer than two firings before the step")

    # Find the settled train after the step
    period, _, settled = settled_period(fires[fires > step], TOLERANCE, LEAST_PERIODS)
    phase = Phase(time, table["v(xdut.vint)"], fires)

    # Open windows at the step, within the settle time and at its end
    at_settle = window_error(phase, step + SETTLE, period, settled)
    early = [window_error(phase, step + delay, period, settled) for delay in np.arange(0, SETTLE, START_SPACING)]
    return {
        "code_error_lsb": abs(at_settle),
        "code_error_signed_lsb": at_settle,
        "step_error_lsb": early[0],
        "early_error_lsb": worst(early),
        "period_ns": period * 1e9,
        "settled_us": (settled - step) * 1e6,
    }


def main():
    report(measure(run_folder() / "step.dat"))


if __name__ == "__main__":
    main_guard(main)
