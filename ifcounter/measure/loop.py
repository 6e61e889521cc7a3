"""Bitline loop: phase margin, unity-gain frequency and DC gain."""

import numpy as np

from ifcounter.measure import MeasureError, main_guard, read_table, report, run_folder

LEVELS_PCT = (2, 5, 10, 20, 50, 100)


def crossing(frequency, gain_db, phase_deg):
    """Return (unity-gain frequency, phase there) of one loop-gain curve."""
    if abs(phase_deg[0]) > 90:
        raise MeasureError(f"loop phase at {frequency[0]:g} Hz is {phase_deg[0]:.0f} deg, so the loop is not negative feedback")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {gain_db[0]:.1f} dB, below unity")
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_f = np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    phase = phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
    return 10 ** log_f, phase


def loop_figures(curves):
    """curves: {level in %: (frequency, gain_db, phase_deg)} -> figures."""
    if not curves:
        raise MeasureError("no loop-gain curves")
    margins = {}
    unity = {}
    dc_gain = {}
    for level, (frequency, gain_db, phase_deg) in curves.items():
        unity[level], phase = crossing(frequency, gain_db, phase_deg)
        margins[level] = 180 + phase
        dc_gain[level] = gain_db[0]
    lowest = min(curves)
    return {
        "pm_deg": min(margins.values()),
        "ugf_khz": unity[lowest] / 1e3,
        "dc_gain_db": min(dc_gain.values()),
    }


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break point.

    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which holds whatever the load on each side of the break.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def curve(table):
    """(frequency, gain_db, phase_deg) of the loop gain from one level's injection table."""
    voltage_ratio = table["tv_re"] + 1j * table["tv_im"]
    current_ratio = table["ti_re"] + 1j * table["ti_im"]
    gain = middlebrook(voltage_ratio, current_ratio)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    return table["frequency"], 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def main():
    folder = run_folder()
    curves = {}
    for level in LEVELS_PCT:
        table = read_table(folder / f"loop_{level}.dat", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        curves[level] = curve(table)
    report(loop_figures(curves))


if __name__ == "__main__":
    main_guard(main)
