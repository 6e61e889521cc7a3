"""Firing law of the model"""

import dataclasses

import numpy as np
import pytest

from ifcounter.model import ModelError, Parameters, firing_times, firing_times_stepped


def test_nominal_period_law():
    parameters = Parameters.nominal()
    for current in (0.02e-6, 0.5e-6, 1e-6):
        expected = 0.8e-12 * 0.5 / current + 6e-9
        print(f"nominal period at {current * 1e9:.0f} nA: {parameters.period(current) * 1e9:.3f} ns")
        assert parameters.period(current) == pytest.approx(expected, rel=1e-12)


def test_firing_train_of_a_steady_current():
    parameters = Parameters.nominal()
    times = firing_times(parameters, 1e-6, 1e-6, 5e-6, seed=3)
    assert times[0] == pytest.approx(1e-6 + 403e-9, rel=1e-12)
    assert np.allclose(np.diff(times), 406e-9, rtol=1e-12)
    assert times[-1] <= 5e-6 < times[-1] + 406e-9


def test_no_firing_without_current():
    assert firing_times(Parameters.nominal(), 0.0, 0.0, 1e-3).size == 0


def test_offset_delay_and_reset_error_enter_the_period():
    parameters = dataclasses.replace(Parameters.nominal(), trip_offset=5e-3, reset_error=2e-3,
                                     reset_resistance=1e3, delay_lag=0.01, delay_root=0.0)
    current = 0.25e-6
    slope = current / 0.8e-12
    swing = 0.92 - 2e-3 - 1e3 * current - 0.425
    expected = 0.8e-12 * swing / current + 3e-9 + 0.01 / slope + 3e-9
    assert parameters.period(current) == pytest.approx(expected, rel=1e-12)


def test_leakage_into_the_node_slows_it():
    into = dataclasses.replace(Parameters.nominal(), leak=(1e-9,))
    out = dataclasses.replace(Parameters.nominal(), leak=(-1e-9,))
    current = 20e-9
    ramp = 0.4e-12 / current
    assert into.ramp(current) == pytest.approx(0.4e-12 / 19e-9, rel=1e-9)
    assert out.ramp(current) == pytest.approx(0.4e-12 / 21e-9, rel=1e-9)
    assert out.ramp(current) < ramp < into.ramp(current)


def test_noise_is_seeded_and_sized():
    parameters = Parameters.nominal().with_noise(300.0)
    assert parameters.reset_noise == pytest.approx(np.sqrt(1.380649e-23 * 300 / 0.8e-12), rel=1e-9)
    noisy = dataclasses.replace(parameters, comparator_noise=100e-6)
    first = firing_times(noisy, 1e-6, 0.0, 400e-6, seed=7)
    again = firing_times(noisy, 1e-6, 0.0, 400e-6, seed=7)
    other = firing_times(noisy, 1e-6, 0.0, 400e-6, seed=8)
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    spread = np.std(np.diff(first))
    slope = 1e-6 / 0.8e-12
    expected = np.sqrt((100e-6 / slope) ** 2 + (0.8e-12 * parameters.reset_noise / 1e-6) ** 2)
    print(f"period spread {spread * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert spread == pytest.approx(expected, rel=0.15)


def test_stepped_current_finishes_the_ramp_at_the_new_current():
    parameters = Parameters.nominal()
    times = firing_times_stepped(parameters, [(0.0, 1e-6), (2e-6, 0.5e-6)], 0.0, 5e-6)
    assert times[:4] == pytest.approx([403e-9, 809e-9, 1215e-9, 1621e-9], rel=1e-9)
    assert times[4] == pytest.approx(2e-6 + 0.06 * 800e-9 + 3e-9, rel=1e-9)
    assert np.allclose(np.diff(times[4:]), 806e-9, rtol=1e-9)


def test_stepped_matches_steady_train():
    parameters = Parameters.nominal()
    steady = firing_times(parameters, 0.7e-6, 0.0, 20e-6)
    stepped = firing_times_stepped(parameters, [(0.0, 0.7e-6)], 0.0, 20e-6)
    assert np.allclose(steady, stepped, rtol=1e-12)


@pytest.mark.parametrize("change", [
    {"capacitance": -0.8e-12},
    {"capacitance": np.nan},
    {"reset_error": 0.6},
    {"reset_noise": -1e-6},
])
def test_bad_parameters_fail(change):
    parameters = dataclasses.replace(Parameters.nominal(), **change)
    with pytest.raises(ModelError):
        firing_times(parameters, 1e-6, 0.0, 1e-5)


def test_bad_span_fails():
    with pytest.raises(ModelError):
        firing_times(Parameters.nominal(), 1e-6, 1e-5, 0.0)
    with pytest.raises(ModelError):
        firing_times(Parameters.nominal(), np.nan, 0.0, 1e-5)
    with pytest.raises(ModelError):
        firing_times_stepped(Parameters.nominal(), [], 0.0, 1e-5)
