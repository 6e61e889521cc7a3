"""Net integrating-node leakage on held levels."""

import numpy as np

from . import MeasureError, main_guard, read_table, report, run_folder

LEAST_FLAT = 1e-6
FLAT_TOLERANCE = 1e-6
LEVELS = 6


def flat_parts(time, voltage):
    """(start, stop, level) of every stretch where the held voltage stays put for LEAST_FLAT."""
    parts = []
    begin = 0
    for index in range(1, time.size + 1):
        if index == time.size or abs(voltage[index] - voltage[begin]) > FLAT_TOLERANCE:
            if time[index - 1] - time[begin] >= LEAST_FLAT:
                parts.append((time[begin], time[index - 1], float(voltage[begin])))
            begin = index
    return parts


def held_leaks(path):
    """Held levels and the mean current that leaks into the node on each."""
    table = read_table(path, ["time", "v(xdut.vint)", "i(vhold)"])
    time, voltage, current = table["time"], table["v(xdut.vint)"], table["i(vhold)"]
    parts = flat_parts(time, voltage)
    if len(parts) != LEVELS:
        raise MeasureError(f"{len(parts)} held levels found, expected {LEVELS}")

    # Average the second half of each level, after the node has settled
    leaks = []
    for start, stop, _ in parts:
        middle = (start + stop) / 2
        inside = (time >= middle) & (time <= stop)
        if np.count_nonzero(inside) < 5:
            raise MeasureError("too few points on a held level")
        span = time[inside][-1] - time[inside][0]
        leaks.append(float(np.trapezoid(current[inside], time[inside]) / span))

    return np.array([level for _, _, level in parts]), np.array(leaks)


def worst_leak(levels, leaks):
    """Figures of the largest leakage in either direction, and of the lowest and highest level."""
    # The source takes in what leaks into the node
    worst = int(np.argmax(np.abs(leaks)))
    return {
        "leak_na": abs(leaks[worst]) * 1e9,
        "leak_signed_na": leaks[worst] * 1e9,
        "leak_worst_level_v": levels[worst],
        "leak_low_na": leaks[0] * 1e9,
        "leak_high_na": leaks[-1] * 1e9,
    }


def measure(path):
    return worst_leak(*held_leaks(path))


def main():
    report(measure(run_folder() / "leak.dat"))


if __name__ == "__main__":
    main_guard(main)
