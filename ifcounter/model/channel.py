"""Firing law of the integrate-and-fire channel."""

from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23

# Gauss-Legendre nodes for the ramp integral over the node's swing
NODES, WEIGHTS = np.polynomial.legendre.leggauss(16)


class ModelError(ValueError):
    """A parameter set or an input that the model can't use."""


@dataclass(frozen=True)
class Parameters:
    """One corner of the channel, in SI units.

    The node is released at v_r - reset_error - reset_resistance * i and fires once it has
    fallen to the trip, v_ref + trip_offset. The comparator then takes
    delay_fixed + delay_root / sqrt(s) + delay_lag / s, with s the node's slope in V/s,
    and the reset holds the node for reset_width. leak holds the polynomial (highest power first)
    of the net current into the node against its level, which opposes the column current.
    """

    capacitance: float
    v_r: float
    v_ref: float
    trip_offset: float = 0.0
    reset_error: float = 0.0
    reset_resistance: float = 0.0
    delay_fixed: float = 3e-9
    delay_root: float = 0.0
    delay_lag: float = 0.0
    reset_width: float = 3e-9
    leak: tuple = (0.0,)
    reset_noise: float = 0.0
    comparator_noise: float = 0.0

    @classmethod
    def nominal(cls):
        """Design values without a fit: 0.8 pF, 0.92 V to 0.42 V, 6 ns dead time, no noise."""
        return cls(capacitance=0.8e-12, v_r=0.92, v_ref=0.42, delay_fixed=3e-9, reset_width=3e-9)

    def with_noise(self, temperature):
        """Copy with the kT/C noise of each reset at temperature (K)."""
        return replace(self, reset_noise=float(np.sqrt(BOLTZMANN * temperature / self.capacitance)))

    @property
    def trip(self):
        return self.v_ref + self.trip_offset

    def check(self):
        values = [self.capacitance, self.v_r, self.v_ref, self.trip_offset, self.reset_error,
                  self.reset_resistance, self.delay_fixed, self.delay_root, self.delay_lag,
                  self.reset_width, self.reset_noise, self.comparator_noise, *self.leak]
        if not all(np.isfinite(value) for value in values):
            raise ModelError("a parameter is not finite")
        if self.capacitance <= 0 or self.reset_width < 0 or self.reset_noise < 0 or self.comparator_noise < 0:
            raise ModelError("capacitance, reset width and noise must be positive")
        if self.release(0.0) <= self.trip:
            raise ModelError(f"release level {self.release(0.0):.4f} V is not above the trip {self.trip:.4f} V")


    def release(self, current):
        """Node level at the end of a reset with the column current flowing."""
        return self.v_r - self.reset_error - self.reset_resistance * current

    def leakage(self, level):
        """Net current into the node at a level (A)."""
        return np.polyval(self.leak, level)

    def charge(self, current):
        """Charge drawn from the node over one ramp (C)."""
        return self.capacitance * (self.release(current) - self.trip)

    def slope(self, current):
        """Node slope at the trip (V/s), positive while the node falls."""
        return (current - self.leakage(self.trip)) / self.capacitance

    def delay(self, current):
        """Comparator delay from the trip crossing to the start of the reset (s)."""
        slope = self.slope(current)
        return self.delay_fixed + self.delay_root / np.sqrt(slope) + self.delay_lag / slope

    def ramp(self, current, start=None):
        """Time for the node to fall from start (the release level by default) to the trip (s)."""
        top = self.release(current) if start is None else start
        middle = (top + self.trip) / 2
        half = (top - self.trip) / 2
        levels = middle + half * NODES
        net = current - self.leakage(levels)
        if np.any(net <= 0):
            return np.inf
        return float(self.capacitance * half * np.sum(WEIGHTS / net))

    def dead_time(self, current):
        return self.delay(current) + self.reset_width

    def period(self, current):
        """Mean firing period at a column current (s), infinite when the node never reaches the trip."""
        if current <= 0:
            return np.inf
        ramp = self.ramp(current)
        if not np.isfinite(ramp) or self.slope(current) <= 0:
            return np.inf
        return ramp + self.dead_time(current)


def _check_span(current, start, stop):
    if not (np.isfinite(current) and np.isfinite(start) and np.isfinite(stop)):
        raise ModelError("current, start and stop must be finite")
    if stop < start:
        raise ModelError(f"stop {stop} s is before start {start} s")


def firing_times(parameters, current, start, stop, seed=0):
    """Firing times (s) in [start, stop] of a node released at start with a steady column current."""
    parameters.check()
    _check_span(current, start, stop)
    period = parameters.period(current)
    if not np.isfinite(period) or period > stop - start:
        return np.array([])
    count = int(np.ceil((stop - start) / period)) + 2
    rng = np.random.default_rng(seed)

    # Ramp from each release level, with kT/C noise left on the node by the reset
    ramp = parameters.ramp(current)
    level = parameters.release(current)
    net = current - parameters.leakage(level)
    kicks = rng.normal(0.0, 1.0, count) * parameters.reset_noise
    ramps = ramp + parameters.capacitance * kicks / net

    # Comparator jitter from its input-referred noise and the slope
    jitter = rng.normal(0.0, 1.0, count) * parameters.comparator_noise / parameters.slope(current)

    steps = ramps + parameters.delay(current) + jitter
    steps[1:] += parameters.reset_width
    times = start + np.cumsum(steps)
    return times[times <= stop]


def firing_times_stepped(parameters, steps, start, stop, seed=0, first_release=None):
    """Firing times (s) in [start, stop] for a column current stepped at given times.

    steps is a list of (time, current) in time order, the first at or before the first release.
    A ramp that spans a step is finished at the new current from the fraction already done.
    """
    parameters.check()
    if not steps:
        raise ModelError("no current given")
    times = [float(time) for time, _ in steps]
    currents = [float(current) for _, current in steps]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ModelError("current steps are out of order")
    release = start if first_release is None else first_release
    _check_span(currents[0], release, stop)
    rng = np.random.default_rng(seed)

    def current_at(time):
        index = np.searchsorted(times, time, side="right") - 1
        return currents[max(index, 0)]

    firings = []
    while release < stop:
        # Walk the ramp across any step inside it
        level = rng.normal(0.0, parameters.reset_noise) if parameters.reset_noise else 0.0
        done = 0.0
        now = release
        while True:
            current = current_at(now)
            length = parameters.ramp(current, parameters.release(current) + level)
            following = [time for time in times if time > now]
            if np.isfinite(length) and (not following or now + (1 - done) * length <= following[0]):
                now += (1 - done) * length
                break
            if not following:
                return np.array(firings)
            if np.isfinite(length):
                done += (following[0] - now) / length
            now = following[0]
            if now >= stop:
                return np.array(firings)

        # Fire after the comparator delay, then hold the reset
        current = current_at(now)
        jitter = rng.normal(0.0, parameters.comparator_noise) / parameters.slope(current) \
            if parameters.comparator_noise else 0.0
        fire = now + parameters.delay(current) + jitter
        if fire > stop:
            break
        firings.append(fire)
        release = fire + parameters.reset_width
    return np.array(firings)
