"""Model parameters from block waveforms."""

import numpy as np

from ..measure import MeasureError
from ..measure.firing import rising_edges
from ..measure.leak import flat_parts

LEAK_DEGREE = 2
LEAST_POINTS = 5


def falling_edges(time, signal, threshold):
    """Times where signal crosses threshold downwards."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def static_trip(time, vint, fire, vdd):
    """Node level at the first rise of fire on a slow falling ramp (V)."""
    half = float(np.median(vdd)) / 2
    rises = rising_edges(time, fire, half)
    if rises.size == 0:
        raise MeasureError("fire never rises on the trip ramp")
    if np.interp(rises[0], time, np.gradient(vint, time)) >= 0:
        raise MeasureError("the trip ramp does not fall")
    return float(np.interp(rises[0], time, vint))


def core_firings(time, vint, gate, vdd, trip, settle=2e-9):
    """Every firing of a core run: trip crossing, reset start and end, and the level after the reset.

    The reset gate is active low. A firing counts from the first reset start that follows a crossing
    of the trip, so the release at enable is not one.
    """
    time = np.asarray(time, dtype=float)
    vint = np.asarray(vint, dtype=float)
    half = float(np.median(vdd)) / 2
    starts = falling_edges(time, gate, half)
    ends = rising_edges(time, gate, half)
    crossings = falling_edges(time, vint, trip)
    events = []
    for start in starts:
        before = crossings[crossings < start]
        after = ends[ends > start]
        if before.size == 0 or after.size == 0:
            continue
        if events and before[-1] <= events[-1]["release"]:
            raise MeasureError(f"reset at {start * 1e9:.2f} ns has no trip crossing of its own")
        release = after[0]
        events.append({
            "crossing": float(before[-1]),
            "start": float(start),
            "release": float(release),
            "level": float(np.interp(release + settle, time, vint)),
            "settle": settle,
        })
    return events


def fit_charge(runs, trip, v_r):
    """Capacitance, reset error and its resistance from unboosted runs.

    runs is a list of (current, events, leak at mid swing). Each uses the ramps from the release of
    one firing to the crossing of the next, so the release at enable is left out.
    """
    currents, charges, levels = [], [], []
    for current, events, leak_mid in runs:
        if len(events) < 2:
            raise MeasureError(f"{len(events)} firings at {current * 1e9:.1f} nA, need 2")
        for previous, following in zip(events, events[1:]):
            span = following["crossing"] - previous["release"]
            if span <= 0:
                raise MeasureError("a ramp ends before it starts")
            charges.append((current - leak_mid) * span)
            # Carry the level back along the ramp to the release, past the switch's own kick
            ramping = span - previous["settle"]
            levels.append(previous["level"] + (previous["level"] - trip) * previous["settle"] / ramping)
            currents.append(current)
    currents, charges, levels = map(np.array, (currents, charges, levels))
    if np.unique(currents).size < 2:
        raise MeasureError("the charge fit needs runs at two currents")
    swings = levels - trip
    if np.any(swings <= 0):
        raise MeasureError("a release level lies below the trip")
    capacitance = float(np.mean(charges / swings))

    # Swing from the charge, so the model's charge matches each run exactly
    errors = v_r - trip - charges / capacitance
    resistance, error = np.polyfit(currents, errors, 1)
    return {"capacitance": capacitance, "reset_error": float(error), "reset_resistance": float(resistance),
            "charges": charges, "currents": currents}


def fit_delay(slopes, delays):
    """delay = fixed + root / sqrt(s) + lag / s, weighted least squares over the slopes (V/s)."""
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if slopes.shape != delays.shape or np.unique(slopes).size < 3:
        raise MeasureError("the delay fit needs three slopes or more")
    if np.any(slopes <= 0) or np.any(delays <= 0) or not np.all(np.isfinite(delays)):
        raise MeasureError("slopes and delays must be positive")
    basis = np.column_stack([np.ones_like(slopes), 1 / np.sqrt(slopes), 1 / slopes])
    # Weight each point by its slope, because a delay error moves the period in proportion to the current
    weight = slopes / slopes.max()
    (fixed, root, lag), *_ = np.linalg.lstsq(basis * weight[:, None], delays * weight, rcond=None)
    residual = (delays - basis @ np.array([fixed, root, lag])) * weight
    return {"delay_fixed": float(fixed), "delay_root": float(root), "delay_lag": float(lag),
            "delay_residual": float(np.max(np.abs(residual)))}


def fit_leak(time, level, current, levels_expected):
    """Polynomial of the net current into the node against its held level."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    parts = flat_parts(time, level)
    if len(parts) != levels_expected:
        raise MeasureError(f"{len(parts)} held levels found, expected {levels_expected}")
    held, leaks = [], []
    for start, stop, value in parts:
        inside = (time >= (start + stop) / 2) & (time <= stop)
        if np.count_nonzero(inside) < LEAST_POINTS:
            raise MeasureError("too few points on a held level")
        span = time[inside][-1] - time[inside][0]
        # The holding source takes in what leaks into the node
        leaks.append(float(np.trapezoid(current[inside], time[inside]) / span))
        held.append(value)
    held, leaks = np.array(held), np.array(leaks)
    degree = min(LEAK_DEGREE, held.size - 1)
    return {"leak": tuple(float(value) for value in np.polyfit(held, leaks, degree)),
            "levels": held, "leaks": leaks}


def input_noise(output_noise, gain):
    """Input-referred rms noise (V) from the integrated output noise and the DC gain."""
    if not (np.isfinite(output_noise) and output_noise > 0):
        raise MeasureError(f"output noise {output_noise} V is not positive")
    if not (np.isfinite(gain) and abs(gain) > 1):
        raise MeasureError(f"comparator gain {gain} is too low to refer its noise")
    return float(output_noise / abs(gain))


def input_charge(time, current, column, start, stop):
    """Charge that the input stage gives up over one falling ramp of its node (C).

    current is the forcing source's branch current, which takes from the node what the stage does not,
    so it reads minus the column current plus the stage's own discharge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < LEAST_POINTS or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no ramp from {start * 1e6:.3f} to {stop * 1e6:.3f} us in the record")
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    delivered = float(np.trapezoid(values, grid))
    if not -2 * column * (stop - start) < delivered < 0:
        raise MeasureError(f"the forcing source carries {delivered:.3g} C against a column of {column:.3g} A")
    return column * (stop - start) + delivered


def combine_charge(core, inputs, trip, v_r):
    """Parameters of the whole node: core charge extrapolated to each input current, plus the stage's.

    core is a fit_charge result, inputs a list of (current, input charge, swing).
    """
    capacitance = core["capacitance"]
    currents = np.array([current for current, _, _ in inputs])
    stage = np.array([charge for _, charge, _ in inputs])
    swings = np.array([swing for _, _, swing in inputs])
    if np.any(stage <= 0) or np.any(swings <= 0):
        raise MeasureError("the input stage gave up no charge on its ramp")
    core_charge = capacitance * (v_r - core["reset_error"] - core["reset_resistance"] * currents - trip)
    total = capacitance + float(np.mean(stage / swings))
    errors = v_r - trip - (core_charge + stage) / total
    resistance, error = np.polyfit(currents, errors, 1)
    residual = (core_charge + stage) - total * (v_r - error - resistance * currents - trip)
    return {"capacitance": total, "input_capacitance": total - capacitance, "reset_error": float(error),
            "reset_resistance": float(resistance), "residual": float(np.max(np.abs(residual)))}
