"""Window error after a column-current step."""

import numpy as np
import pytest

from conftest import pulse_train
from ifcounter.measure import MeasureError
from ifcounter.measure.firing import settled_period
from ifcounter.measure.step import Phase, measure, step_time, window_error, worst

TOP = 0.92
TRIP = 0.42
STEP = 20e-6


def phase_law(time, before, after, excess, constant):
    """Firing count of a train at period before, then after the step at period after with a rate excess decaying
    as exp(-t / constant)."""
    since = np.clip(time - STEP, 0, None)
    return (np.minimum(time, STEP) / before + since / after
            + excess * constant / after * (1 - np.exp(-since / constant)))


def expected_error(start, after, excess, constant):
    """Firings counted beyond the settled train by a window opening at start."""
    return excess * constant / after * np.exp(-(start - STEP) / constant)


def step_columns(before, after, excess, constant, stop, step_current=0.9e-6, vdd=1.2):
    """Fire pulses, an ideal sawtooth and a 1 ns current step on a 5 ns grid, sampled finely around each edge as
    ngspice does."""
    coarse = np.arange(0, stop, 5e-9)
    count = phase_law(coarse, before, after, excess, constant) + 0.3
    crossings = np.nonzero(np.diff(np.floor(count)) > 0)[0]
    fraction = (np.floor(count[crossings + 1]) - count[crossings]) / (count[crossings + 1] - count[crossings])
    edges = coarse[crossings] + fraction * 5e-9
    fine = (np.append(edges, STEP)[:, None] + np.arange(-1e-9, 4e-9, 0.1e-9)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, fine[(fine > 0) & (fine < stop)]]))
    count = phase_law(time, before, after, excess, constant) + 0.3
    return {
        "time": time,
        "v(fire)": pulse_train(time, edges, 2.5e-9, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.vint)": TOP - (TOP - TRIP) * (count - np.floor(count)),
        "i(vstep_meter)": step_current * np.clip((time - STEP) / 1e-9, 0, 1),
    }


def test_step_up_known_answer(table):
    print("checking a step from an 8 us to a 400 ns period with a 10% rate excess decaying over 1.5 us")
    columns = step_columns(8e-6, 400e-9, 0.1, 1.5e-6, STEP + 16e-6)
    figures = measure(table("step.dat", columns))
    assert figures["period_ns"] == pytest.approx(400, abs=0.1)
    assert figures["code_error_signed_lsb"] == pytest.approx(expected_error(STEP + 2e-6, 400e-9, 0.1, 1.5e-6),
                                                             abs=0.005)
    assert figures["code_error_lsb"] == pytest.approx(0.0988, abs=0.005)
    assert figures["step_error_lsb"] == pytest.approx(0.375, abs=0.005)
    assert figures["early_error_lsb"] == pytest.approx(0.375, abs=0.005)


def test_step_down_known_answer(table):
    print("checking a step from a 400 ns to an 8 us period whose rate starts 80% short, decaying over 2 us")
    columns = step_columns(400e-9, 8e-6, -0.8, 2e-6, STEP + 48e-6, step_current=-0.9e-6)
    figures = measure(table("step.dat", columns))
    assert figures["period_ns"] == pytest.approx(8000, abs=2)
    assert figures["code_error_signed_lsb"] == pytest.approx(expected_error(STEP + 2e-6, 8e-6, -0.8, 2e-6), abs=0.003)
    assert figures["code_error_lsb"] == pytest.approx(0.0736, abs=0.003)
    assert figures["step_error_lsb"] == pytest.approx(-0.2, abs=0.003)


def test_phase_between_fire_edges():
    print("checking that the node's fall gives the share of a firing within one 8 us ramp")
    time = np.arange(0, 40e-6, 1e-9)
    count = time / 8e-6
    edges = 8e-6 * np.arange(1, 5)
    phase = Phase(time, TOP - (TOP - TRIP) * (count - np.floor(count)), edges)
    assert phase(10e-6) - phase(9e-6) == pytest.approx(0.125, abs=1e-3)
    assert phase(19e-6) - phase(9e-6) == pytest.approx(1.25, abs=1e-3)
    with pytest.raises(MeasureError):
        phase(33e-6)


def test_window_of_a_settled_train_has_no_error():
    print("checking that a steady train gives no error from any start")
    time = np.arange(0, 20e-6, 0.5e-9)
    count = time / 400e-9 + 0.3
    edges = 400e-9 * (np.arange(1, 50) - 0.3)
    phase = Phase(time, TOP - (TOP - TRIP) * (count - np.floor(count)), edges)
    for start in (1.05e-6, 2.3e-6, 4.71e-6):
        assert window_error(phase, start, 400e-9, 6e-6) == pytest.approx(0, abs=1e-3)


def test_worst_keeps_sign_in_either_order():
    print("checking the worst of unequal values in both orders")
    assert worst([0.02, -0.09, 0.05]) == pytest.approx(-0.09)
    assert worst([0.05, -0.09, 0.02][::-1]) == pytest.approx(-0.09)
    assert worst([0.09, -0.02]) == pytest.approx(0.09)
    assert worst([-0.02, 0.09]) == pytest.approx(0.09)
    with pytest.raises(MeasureError):
        worst([])


def test_step_time_either_sign():
    print("checking the step time of a rising and a falling step")
    time = np.linspace(0, 10e-6, 1001)
    assert step_time(time, np.where(time < 4e-6, 0.0, 0.9e-6)) == pytest.approx(4e-6, abs=1e-8)
    assert step_time(time, np.where(time < 6e-6, 0.0, -0.9e-6)) == pytest.approx(6e-6, abs=1e-8)
    with pytest.raises(MeasureError):
        step_time(time, np.zeros_like(time))


def test_unsettled_train_fails(table):
    print("checking that a run that ends before the period settles fails")
    columns = step_columns(8e-6, 400e-9, 0.1, 4e-6, STEP + 8e-6)
    with pytest.raises(MeasureError):
        measure(table("step.dat", columns))


def test_settled_period_rule():
    print("checking the settled period of a train whose period rises by 6% and settles over three periods")
    periods = 846e-9 * (1 - 0.06 * np.exp(-np.arange(30) / 3))
    edges = np.concatenate([[0], np.cumsum(periods)])
    period, settled, start = settled_period(edges, 2e-4, 3)
    first = int(np.argmax(np.abs(periods - periods[-1]) <= 2e-4 * periods[-1]))
    assert start == pytest.approx(edges[first])
    assert settled.size == periods.size - first
    assert period == pytest.approx(846e-9, rel=2e-4)
    assert period > np.mean(periods[3:])


def test_settled_period_of_a_drifting_train_fails():
    print("checking that a period still drifting at the end of the run fails")
    edges = np.cumsum(800e-9 * (1 + 1e-3 * np.arange(12)))
    with pytest.raises(MeasureError):
        settled_period(edges, 2e-4, 3)


def test_settled_period_after_a_late_glitch_fails():
    print("checking that one odd period near the end leaves too few settled periods")
    periods = np.full(12, 800e-9)
    periods[-2] = 805e-9
    with pytest.raises(MeasureError):
        settled_period(np.concatenate([[0], np.cumsum(periods)]), 2e-4, 3)


def test_too_few_firings_before_the_step(table):
    print("checking that a run with no firing before the step fails")
    columns = step_columns(8e-6, 400e-9, 0.1, 1.5e-6, STEP + 16e-6)
    columns["i(vstep_meter)"] = np.where(columns["time"] < 0.5e-6, 0.0, 0.9e-6)
    with pytest.raises(MeasureError):
        measure(table("step.dat", columns))


def test_missing_table(tmp_path):
    print("checking that a missing table fails")
    with pytest.raises(MeasureError):
        measure(tmp_path / "absent.dat")


def test_garbled_table(tmp_path):
    print("checking that a garbled table fails")
    path = tmp_path / "step.dat"
    path.write_text("time v(fire) v(vdd) v(xdut.vint) i(vstep_meter)\n0 0 1.2 0.9 0\n1e-9 x 1.2 0.9 0\n")
    with pytest.raises(MeasureError):
        measure(path)


def test_missing_column(tmp_path):
    print("checking that a table without the node fails")
    path = tmp_path / "step.dat"
    path.write_text("time v(fire) v(vdd) i(vstep_meter)\n0 0 1.2 0\n1e-9 0 1.2 0\n")
    with pytest.raises(MeasureError):
        measure(path)
