"""Calibration, phase-averaged codes and INL of the model"""

import numpy as np
import pytest

from ifcounter.model import ModelError
from ifcounter.model import conversion

FULL_SCALE = 1e-6


def ideal(current):
    return 0.4e-12 / current


def dead_8ns(current):
    return 0.4e-12 / current + 8e-9


def test_ideal_law_has_no_inl():
    result = conversion.inl(ideal, FULL_SCALE, FULL_SCALE)
    print(f"ideal INL {result['inl_lsb']:.2e} LSB, T_cnt {result['tcnt']}")
    assert result["tcnt"] == 10200
    assert result["inl_lsb"] <= 0.02


def test_dead_time_bow():
    result = conversion.inl(dead_8ns, FULL_SCALE, FULL_SCALE)
    print(f"8 ns dead time INL {result['inl_lsb']:.4f} LSB")
    assert result["tcnt"] == 10404
    assert result["inl_lsb"] == pytest.approx(0.72, abs=0.02)


def test_dead_time_bow_grows_with_dead_time():
    short = conversion.inl(lambda i: 0.4e-12 / i + 4e-9, FULL_SCALE, FULL_SCALE)["inl_lsb"]
    long = conversion.inl(dead_8ns, FULL_SCALE, FULL_SCALE)["inl_lsb"]
    assert 0.3 < short / long < 0.6


def test_transitions_of_ideal_law():
    codes, currents = conversion.transitions(ideal, 255 * 400e-9, FULL_SCALE)
    assert codes[0] == 1 and codes[-1] == 255
    assert currents[0] == pytest.approx(0.5 / 255 * FULL_SCALE, rel=1e-9)
    assert currents[127] == pytest.approx(127.5 / 255 * FULL_SCALE, rel=1e-9)


def test_averaged_code():
    assert conversion.averaged_code(400e-9, 1000e-9) == pytest.approx(2.5)
    assert conversion.averaged_code(400e-9, 1100e-9) == pytest.approx(2.75)
    assert conversion.averaged_code(1e-9, 1000e-9) == 255
    assert conversion.averaged_code(np.inf, 1000e-9) == 0


def test_window_code_counts_as_the_controller():
    firings = np.arange(1, 400) * 100e-9
    assert conversion.window_code(firings, 100e-9, 1000e-9) == 10
    assert conversion.window_code(firings, 150e-9, 1000e-9) == 10
    assert conversion.window_code(firings, 0.0, 30e-6) == 255


def test_calibration_window_rounds_to_whole_cycles():
    assert conversion.calibration_window(lambda i: 408.0e-9, FULL_SCALE) == 10404
    assert conversion.calibration_window(lambda i: 408.03e-9, FULL_SCALE) == 10405


def test_worst_distance_in_both_orders():
    codes = np.arange(1, 256)
    currents = (codes - 0.5) / 255 * FULL_SCALE
    for index, bump in ((60, 0.3), (60, -0.3), (200, 0.5), (200, -0.5)):
        planted = currents.copy()
        planted[index] += bump * FULL_SCALE / 255
        used, distance, largest = conversion.best_fit_inl(codes, planted, FULL_SCALE)
        print(f"bump {bump:+.1f} LSB at code {index + 1}: INL {largest:.3f} LSB")
        assert largest == pytest.approx(abs(bump), rel=0.03)
        assert np.sign(distance[np.argmax(np.abs(distance))]) == np.sign(bump)


def test_fit_range_is_2_to_95_percent():
    codes = np.arange(1, 256)
    currents = (codes - 0.5) / 255 * FULL_SCALE
    used, _, _ = conversion.best_fit_inl(codes, currents, FULL_SCALE)
    assert used[0] == 6 and used[-1] == 242


@pytest.mark.parametrize("law", [
    lambda i: np.nan,
    lambda i: -0.4e-12 / i,
    lambda i: i * 1e-1,
    lambda i: 1e-3,
])
def test_garbled_law_fails(law):
    with pytest.raises(ModelError):
        conversion.inl(law, FULL_SCALE, FULL_SCALE)


def test_missing_law_fails():
    with pytest.raises(ModelError):
        conversion.inl(None, FULL_SCALE, FULL_SCALE)


def test_garbled_transitions_fail():
    codes = np.arange(1, 256)
    currents = (codes - 0.5) / 255 * FULL_SCALE
    currents[100] = np.nan
    with pytest.raises(ModelError):
        conversion.best_fit_inl(codes, currents, FULL_SCALE)
    with pytest.raises(ModelError):
        conversion.best_fit_inl(codes[:-1], currents, FULL_SCALE)
