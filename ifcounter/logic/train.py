"""Firing trains for the controller bench."""

from .. import model

FULL_SCALE = 1e-6
PARAMETERS = model.Parameters.nominal()
NOMINAL_PERIOD = PARAMETERS.period(FULL_SCALE)


def firing_times(current, start, stop, seed):
    """Firing times in seconds of a channel at current whose node is released at start."""
    return list(model.firing_times(PARAMETERS, current, start, stop, seed))


def train_ns(period_scale, start_ns, stop_ns, seed=1):
    """Firing times in ns with the full-scale current divided by period_scale."""
    times = firing_times(FULL_SCALE / period_scale, start_ns * 1e-9, stop_ns * 1e-9, seed)
    return [float(time) * 1e9 for time in times]
