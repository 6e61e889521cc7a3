"""Block fits of the model from synthetic waveforms"""

import numpy as np
import pytest

from ifcounter.measure import MeasureError
from ifcounter.model import fit

VDD = 1.2
VR = 0.92
VREF = 0.42
EDGE = 0.1e-9


def core_waveform(current, capacitance, trip, delay, reset, error, resistance, count):
    """Ideal node under a sink: linear ramps, reset delay after the trip crossing, active-low gate.

    The node is released at VR - error - resistance * current.
    """
    slope = current / capacitance
    level = VR - error - resistance * current
    points = [(0.0, VR, VDD)]
    release = 20e-9
    points.append((release, VR, VDD))
    for _ in range(count):
        crossing = release + (level - trip) / slope
        start = crossing + delay
        bottom = level - slope * (start - release)
        points += [(release + 1e-9, level - slope * 1e-9, VDD), (start - EDGE / 2, bottom + slope * EDGE / 2, VDD),
                   (start + EDGE / 2, bottom + 0.2, 0.0), (start + 0.5e-9, level, 0.0)]
        release = start + reset
        points += [(release - EDGE / 2, level, 0.0), (release + EDGE / 2, level, VDD)]
        points.append((release + 1e-9, level - slope * 1e-9, VDD))
    points.append((release + 5e-9, level - slope * 5e-9, VDD))
    time, vint, gate = (np.array(column) for column in zip(*points))
    return time, vint, gate, np.full_like(time, VDD)


def test_trip_on_a_falling_ramp():
    time = np.linspace(0, 3e-6, 3001)
    ramp = VREF + 0.015 - 0.03 * time / time[-1]
    for trip in (VREF + 1.6e-3, VREF - 2.3e-3):
        fire = np.clip(VDD / 2 - (ramp - trip) * 4000.0, 0.0, VDD)
        assert fit.static_trip(time, ramp, fire, np.full_like(time, VDD)) == pytest.approx(trip, abs=20e-6)


def test_trip_fails_on_a_rising_ramp_or_no_fire():
    time = np.linspace(0, 3e-6, 3001)
    ramp = VREF - 0.015 + 0.03 * time / time[-1]
    fire = np.clip(VDD / 2 + (ramp - VREF) * 4000.0, 0.0, VDD)
    with pytest.raises(MeasureError):
        fit.static_trip(time, ramp, fire, np.full_like(time, VDD))
    with pytest.raises(MeasureError):
        fit.static_trip(time, ramp, np.zeros_like(time), np.full_like(time, VDD))


def test_core_firings_and_charge():
    capacitance, trip, delay, reset, error, resistance = 0.78e-12, VREF + 1.5e-3, 2.7e-9, 3.3e-9, 3.0e-3, 1.2e3
    runs = []
    for current in (1e-6, 0.5e-6):
        waveform = core_waveform(current, capacitance, trip, delay, reset, error, resistance, 3)
        events = fit.core_firings(*waveform, trip)
        assert len(events) == 3
        for event in events:
            assert event["start"] - event["crossing"] == pytest.approx(delay, abs=1e-12)
            assert event["release"] - event["start"] == pytest.approx(reset, abs=1e-12)
        runs.append((current, events, 0.0))
    charge = fit.fit_charge(runs, trip, VR)
    print(f"C {charge['capacitance'] * 1e15:.2f} fF, error {charge['reset_error'] * 1e3:.3f} mV, "
          f"R {charge['reset_resistance']:.1f} Ohm")
    assert charge["capacitance"] == pytest.approx(capacitance, rel=1e-3)
    assert charge["reset_error"] == pytest.approx(error, abs=20e-6)
    assert charge["reset_resistance"] == pytest.approx(resistance, rel=0.02)


def test_charge_takes_leakage_into_the_node():
    capacitance, trip = 0.8e-12, VREF
    current, leak = 20e-9, 0.5e-9
    runs = []
    for sink in (current, 2 * current):
        # A node that leaks in falls as if its sink were smaller
        waveform = core_waveform(sink - leak, capacitance, trip, 3e-9, 3e-9, 0.0, 0.0, 2)
        runs.append((sink, fit.core_firings(*waveform, trip), leak))
    charge = fit.fit_charge(runs, trip, VR)
    assert charge["capacitance"] == pytest.approx(capacitance, rel=1e-3)
    assert charge["reset_error"] == pytest.approx(0.0, abs=50e-6)


def test_charge_needs_two_currents_and_two_firings():
    waveform = core_waveform(1e-6, 0.8e-12, VREF, 3e-9, 3e-9, 0.0, 0.0, 3)
    events = fit.core_firings(*waveform, VREF)
    with pytest.raises(MeasureError):
        fit.fit_charge([(1e-6, events, 0.0)], VREF, VR)
    with pytest.raises(MeasureError):
        fit.fit_charge([(1e-6, events[:1], 0.0), (0.5e-6, events, 0.0)], VREF, VR)


def test_swapped_gate_fails():
    time, vint, gate, vdd = core_waveform(1e-6, 0.8e-12, VREF, 3e-9, 3e-9, 0.0, 0.0, 3)
    with pytest.raises(MeasureError):
        fit.core_firings(time, vint, VDD - gate, vdd, VREF)


def test_delay_law():
    slopes = np.array([1.25e6, 0.625e6, 0.25e6, 0.125e6, 0.0625e6, 0.025e6])
    fixed, root, lag = 2.1e-9, 0.9e-9 * np.sqrt(1.25e6), 1.5e-3
    delays = fixed + root / np.sqrt(slopes) + lag / slopes
    result = fit.fit_delay(slopes, delays)
    assert result["delay_fixed"] == pytest.approx(fixed, rel=1e-6)
    assert result["delay_root"] == pytest.approx(root, rel=1e-6)
    assert result["delay_lag"] == pytest.approx(lag, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.fit_delay(slopes[:2], delays[:2])
    with pytest.raises(MeasureError):
        fit.fit_delay(slopes, -delays)


def held_levels(leaks, levels):
    time, voltage, current = [], [], []
    at = 0.0
    for level, leak in zip(levels, leaks):
        part = np.linspace(at, at + 4e-6, 400, endpoint=False)
        time.append(part)
        voltage.append(np.full_like(part, level))
        current.append(np.full_like(part, leak) + 1e-12 * np.sin(part * 1e7))
        at += 4e-6 + 50e-9
    return np.concatenate(time), np.concatenate(voltage), np.concatenate(current)


@pytest.mark.parametrize("leak", [0.5e-9, -0.5e-9])
def test_leak_fit_keeps_its_sign(leak):
    levels = [VREF + 0.03, VREF + 0.18, VREF + 0.33, VR]
    leaks = [leak * (1 + 0.2 * k) for k in range(4)]
    result = fit.fit_leak(*held_levels(leaks, levels), len(levels))
    fitted = np.polyval(result["leak"], levels)
    print(f"planted {np.array(leaks) * 1e9} nA, fitted {fitted * 1e9} nA")
    assert np.allclose(fitted, leaks, atol=0.02e-9)


def test_leak_fit_counts_levels():
    levels = [VREF + 0.03, VREF + 0.18, VREF + 0.33, VR]
    with pytest.raises(MeasureError):
        fit.fit_leak(*held_levels([1e-10] * 4, levels), 6)


def test_input_noise():
    assert fit.input_noise(1e-3, -400.0) == pytest.approx(2.5e-6)
    with pytest.raises(MeasureError):
        fit.input_noise(1e-3, 0.5)
    with pytest.raises(MeasureError):
        fit.input_noise(np.nan, 100.0)


def sawtooth_source(column, capacitance, swing, ramp, reset):
    """Branch current of a source that forces an input stage of a known capacitance through two ramps."""
    slope = swing / ramp
    time = np.linspace(0, 1e-6 + 2 * (ramp + reset), 20001)
    current = np.full_like(time, -column)
    for start in (1e-6, 1e-6 + ramp + reset):
        on_ramp = (time > start) & (time < start + ramp)
        current[on_ramp] += capacitance * slope
        on_reset = (time > start + ramp) & (time < start + ramp + reset)
        current[on_reset] -= capacitance * swing / reset
    return time, current


@pytest.mark.parametrize("column", [1e-6, 50e-9])
def test_input_charge(column):
    ramp = 0.4e-12 / column
    time, current = sawtooth_source(column, 30e-15, 0.5, ramp, 2.5e-9)
    start = 1e-6 + ramp + 2.5e-9
    charge = fit.input_charge(time, current, column, start, start + ramp)
    print(f"input charge at {column * 1e9:.0f} nA: {charge * 1e15:.3f} fC")
    assert charge == pytest.approx(15e-15, rel=0.01)


def test_input_charge_fails_on_a_reversed_source():
    ramp = 0.4e-6
    time, current = sawtooth_source(1e-6, 30e-15, 0.5, ramp, 2.5e-9)
    start = 1e-6 + ramp + 2.5e-9
    with pytest.raises(MeasureError):
        fit.input_charge(time, -current, 1e-6, start, start + ramp)
    with pytest.raises(MeasureError):
        fit.input_charge(time, current, 1e-6, start, start + 3 * ramp)


def test_combine_charge():
    trip = VREF + 1.5e-3
    core = {"capacitance": 0.77e-12, "reset_error": -20e-3, "reset_resistance": 500.0}
    inputs = []
    for current in (1e-6, 0.5e-6, 0.02e-6):
        swing = VR + 20e-3 - 500.0 * current - trip
        inputs.append((current, 30e-15 * swing, swing))
    charge = fit.combine_charge(core, inputs, trip, VR)
    assert charge["capacitance"] == pytest.approx(0.80e-12, rel=1e-6)
    assert charge["input_capacitance"] == pytest.approx(30e-15, rel=1e-4)
    assert charge["reset_error"] == pytest.approx(-20e-3, abs=1e-6)
    assert charge["reset_resistance"] == pytest.approx(500.0, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.combine_charge(core, [(current, -q, swing) for current, q, swing in inputs], trip, VR)
