"""Calibration, codes and INL of the counted firings."""

import numpy as np
from scipy.optimize import brentq

from .channel import ModelError

CLOCK = 10e-9
CAL_FIRINGS = 255
FULL_CODE = 255
FIT_LOW = 0.02
FIT_HIGH = 0.95


def _period_of(period, current):
    if not callable(period):
        raise ModelError("no period law given")
    try:
        value = float(period(current))
    except (TypeError, ValueError) as error:
        raise ModelError(f"period at {current:.4g} A is unreadable ({error})") from None
    if not np.isfinite(value) and value != np.inf:
        raise ModelError(f"period at {current:.4g} A is not a number")
    if value <= 0:
        raise ModelError(f"period at {current:.4g} A is {value:.4g} s")
    return value


def calibration_window(period, i_cal, clock=CLOCK):
    """T_cnt in whole clock cycles over CAL_FIRINGS firings at I_cal."""
    span = CAL_FIRINGS * _period_of(period, i_cal)
    if not np.isfinite(span):
        raise ModelError(f"no firing at I_cal = {i_cal:.4g} A")
    return int(np.floor(span / clock + 0.5))


def averaged_code(period, window):
    """Code of a periodic train averaged over the window's start phase."""
    if period == np.inf:
        return 0.0
    ratio = window / period
    whole = np.floor(ratio)
    fraction = ratio - whole
    # The count is whole + 1 for a share fraction of the start phases, then saturates
    return float(min(whole, FULL_CODE) * (1 - fraction) + min(whole + 1, FULL_CODE) * fraction)


def window_code(firings, opened, window):
    """Code of one window that opens at a given time, as ifc_ctrl counts it."""
    firings = np.asarray(firings, dtype=float)
    inside = np.count_nonzero((firings >= opened) & (firings < opened + window))
    return min(int(inside), FULL_CODE)


def transfer(period, window, currents):
    """Phase-averaged code at each current."""
    return np.array([averaged_code(_period_of(period, current), window) for current in currents])


def transitions(period, window, full_scale):
    """Input current of every code transition k = 1 to 255 (A).

    Transition k is where the phase-averaged code equals k - 0.5. Below saturation the averaged
    code is window / T(i), so the transition solves T(i) = window / (k - 0.5).
    """
    if not (window > 0 and full_scale > 0):
        raise ModelError("window and full scale must be positive")
    low, high = 1e-4 * full_scale, 10 * full_scale
    codes = np.arange(1, FULL_CODE + 1)
    currents = []
    for k in codes:
        target = window / (k - 0.5)

        def gap(log_current):
            return np.log(_period_of(period, np.exp(log_current))) - np.log(target)

        if gap(np.log(low)) <= 0 or gap(np.log(high)) >= 0:
            raise ModelError(f"transition {k} lies outside {low:.3g} to {high:.3g} A")
        currents.append(np.exp(brentq(gap, np.log(low), np.log(high), xtol=1e-13, rtol=1e-13)))
    currents = np.array(currents)
    if np.any(np.diff(currents) <= 0):
        raise ModelError("transitions are not monotonic, the period law is not")
    return codes, currents


def best_fit_inl(codes, currents, full_scale, low=FIT_LOW, high=FIT_HIGH):
    """Distance of each transition from the least-squares line over low to high of full scale, in LSB.

    Returns (codes used, their distances, the largest distance).
    """
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or not np.all(np.isfinite(currents)):
        raise ModelError("transitions are garbled")
    used = (currents >= low * full_scale) & (currents <= high * full_scale)
    if np.count_nonzero(used) < 10:
        raise ModelError(f"{np.count_nonzero(used)} transitions inside the fit range")
    slope, offset = np.polyfit(codes[used], currents[used], 1)
    if slope <= 0:
        raise ModelError("transitions fall with the code")
    distance = (currents[used] - (offset + slope * codes[used])) / slope
    return codes[used], distance, float(np.max(np.abs(distance)))


def inl(period, i_cal, full_scale, clock=CLOCK):
    """Best-fit INL (LSB) after calibration at i_cal, with T_cnt and the transitions."""
    tcnt = calibration_window(period, i_cal, clock)
    codes, currents = transitions(period, tcnt * clock, full_scale)
    used, distance, largest = best_fit_inl(codes, currents, full_scale)
    return {"tcnt": tcnt, "codes": codes, "currents": currents, "used": used,
            "distance": distance, "inl_lsb": largest}
