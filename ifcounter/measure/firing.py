"""Firing edges and periods of the channel's fire output."""

import numpy as np

from . import MeasureError


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are too short")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_enable(table, enable_column):
    """Final supply of a run from a supply ramp, and the one time that enable_column rises
    through half of it."""
    supply = float(table["v(vdd)"][-1])
    if not 0.5 < supply < 2.0:
        raise MeasureError(f"final supply of {supply} V is out of range")
    enables = rising_edges(table["time"], table[enable_column], supply / 2)
    if enables.size != 1:
        raise MeasureError(f"{enable_column} rises {enables.size} times, expected once")
    return supply, float(enables[0])


def firing_times(time, fire, vdd):
    """Rising edges of fire at half the supply."""
    supply = float(np.median(vdd))
    if not 0.5 < supply < 2.0:
        raise MeasureError(f"supply of {supply} V is out of range")
    return rising_edges(time, fire, supply / 2)


def settled_period(edges, tolerance, least):
    """Mean period once the train has settled, with the settled periods and the edge where they begin.

    The train counts as settled from the first period after which every period lies within tolerance (a share)
    of the last one. At least least periods must be settled, or the run was too short to show it.
    """
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    if periods.size < least:
        raise MeasureError(f"{edges.size} firings, need {least + 1}")
    if np.any(periods <= 0):
        raise MeasureError("fire edges are not in order")
    last = periods[-1]
    outside = np.nonzero(np.abs(periods - last) > tolerance * last)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    settled = periods[first:]
    if settled.size < least:
        raise MeasureError(f"the period has not settled: {settled.size} periods lie within "
                           f"{100 * tolerance:g}% of the last, need {least}")
    return float(np.mean(settled)), settled, float(edges[first])
