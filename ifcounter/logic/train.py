"""Firing trains for the controller bench."""

FULL_SCALE = 1e-6
NOMINAL_PERIOD = 420e-9


def firing_times(current, start, stop, seed):
    """Firing times in seconds of a channel at current whose node is released at start."""
    period = NOMINAL_PERIOD * FULL_SCALE / current
    count = int((stop - start) / period)
    return [start + period * (k + 1) for k in range(count) if start + period * (k + 1) < stop]


def train_ns(period_scale, start_ns, stop_ns, seed=1):
    """Firing times in ns with the period scaled from full scale by period_scale."""
    times = firing_times(FULL_SCALE / period_scale, start_ns * 1e-9, stop_ns * 1e-9, seed)
    return [time * 1e9 for time in times]
