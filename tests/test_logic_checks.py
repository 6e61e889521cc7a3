"""Checks of the controller bench on traces with known answers."""

import pytest

from ifcounter.controller import ControllerError, read_trace
from ifcounter.logic import checks, reset
from ifcounter.logic.train import train_ns

NAMES = ["ana_en", "cal", "column_enable", "done", "busy", "cal_error", "code", "tcnt"]

# Calibration firings at 2003 + 420 k ns are seen on the edges 2025 + 420 k ns.
# WAKE ends on firing 15 (8325 ns), CAL on firing 270 (115425 ns), so T_cnt is 10710 cycles.
# The first window opens at 115425 + 2010 ns and closes 107100 ns later.
CALIBRATION = [2003.0 + 420.0 * k for k in range(271)]
CAL_END = 115425.0
TCNT = 10710
OPEN = CAL_END + 2010.0
DONE = OPEN + 107100.0

# Column firings at 117503 + 700 j ns are seen on 117525 + 700 j ns, 153 in each window
COLUMN = [117503.0 + 700.0 * j for j in range(470)]
FIRINGS = CALIBRATION + COLUMN


def make_trace(tmp_path, changes, end_ns=400000.0):
    """Write changes (time, name, value) after every output's zero at 0 ns and parse them back."""
    lines = [f"0.000 {name} 0" for name in NAMES]
    values = dict.fromkeys(NAMES, 0)
    for time, name, value in sorted(changes, key=lambda row: row[0]):
        if values[name] != value:
            lines.append(f"{time:.3f} {name} {value}")
            values[name] = value
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines) + "\n")
    return read_trace(path, end_ns)


def calibrated(cal_end=CAL_END, tcnt=TCNT, enable_at=None, windows=((DONE, 153),), busy_ready=False):
    """Changes of a clean calibration with start held high, then the given windows."""
    enable_at = cal_end if enable_at is None else enable_at
    settled = cal_end + 2000.0
    changes = [(1005.0, "ana_en", 1), (1005.0, "cal", 1), (1005.0, "busy", 1),
               (cal_end, "cal", 0), (enable_at, "column_enable", 1), (cal_end, "tcnt", tcnt)]
    if not busy_ready:
        changes += [(settled, "busy", 0), (settled + 10.0, "busy", 1)]
    for done, code in windows:
        changes += [(done, "done", 1), (done, "code", code), (done + 10.0, "done", 0)]
    return changes


def test_seen_at_takes_the_third_edge():
    assert checks.seen_at(2003.0) == 2025.0
    assert checks.seen_at(2005.0) == 2035.0
    assert checks.seen_at(2004.9996) == 2035.0
    assert checks.seen_at(2005.4) == 2035.0


def test_train_follows_the_nominal_firing_law():
    # 0.8 pF over 0.5 V at 1 uA is 400 ns, plus 6 ns of dead time, of which the first firing has no reset
    times = train_ns(1.0, 1000.0, 3000.0)
    assert times[0] == pytest.approx(1403.0, abs=0.01)
    assert [later - earlier for earlier, later in zip(times, times[1:])] == pytest.approx([406.0] * 3, abs=0.01)
    fast = train_ns(0.5, 0.0, 1000.0)
    assert fast[1] - fast[0] == pytest.approx(206.0, abs=0.01)


def test_calibration_passes(tmp_path):
    trace = make_trace(tmp_path, calibrated())
    assert checks.check_calibration(trace, FIRINGS, 1000.0) == {"wake_discard": [], "cal_count": [], "cal_tcnt": []}


def test_calibration_catches_a_doubled_tcnt(tmp_path):
    trace = make_trace(tmp_path, calibrated(tcnt=2 * TCNT))
    results = checks.check_calibration(trace, FIRINGS, 1000.0)
    assert results["cal_tcnt"] and results["wake_discard"]


def test_calibration_catches_one_firing_short(tmp_path):
    trace = make_trace(tmp_path, calibrated(cal_end=CAL_END - 420.0, tcnt=TCNT - 42))
    results = checks.check_calibration(trace, FIRINGS, 1000.0)
    assert results["cal_count"] and results["cal_tcnt"]
    assert not results["wake_discard"]


def test_calibration_catches_fifteen_discarded(tmp_path):
    trace = make_trace(tmp_path, calibrated(cal_end=CAL_END - 420.0))
    results = checks.check_calibration(trace, FIRINGS, 1000.0)
    assert results["wake_discard"] and not results["cal_count"]


def test_calibration_needs_firings(tmp_path):
    trace = make_trace(tmp_path, calibrated())
    with pytest.raises(ControllerError):
        checks.check_calibration(trace, [], 1000.0)
    with pytest.raises(ControllerError):
        checks.check_calibration(trace, list(reversed(FIRINGS)), 1000.0)


def test_garbled_trace_raises(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0.000 ana_en 0\n0.000 cal x\n")
    with pytest.raises(ControllerError):
        read_trace(path, 1000.0)


def error_changes(at_ns):
    return [(1005.0, "ana_en", 1), (1005.0, "cal", 1), (1005.0, "busy", 1),
            (at_ns, "cal_error", 1), (at_ns, "ana_en", 0), (at_ns, "cal", 0), (at_ns, "busy", 0)]


def test_cal_error_follows_the_expectation(tmp_path):
    trace = make_trace(tmp_path, error_changes(60000.0), end_ns=200000.0)
    assert checks.check_cal_error(trace, 1000.0, 1) == []
    assert checks.check_cal_error(trace, 1000.0, 0)
    good = make_trace(tmp_path, calibrated(windows=()), end_ns=200000.0)
    assert checks.check_cal_error(good, 1000.0, 0) == []
    assert checks.check_cal_error(good, 1000.0, 1)


def test_cal_error_with_column_enable_fails(tmp_path):
    changes = error_changes(60000.0) + [(30000.0, "column_enable", 1)]
    trace = make_trace(tmp_path, changes, end_ns=200000.0)
    assert checks.check_cal_error(trace, 1000.0, 1)


def test_wake_timeout(tmp_path):
    assert checks.check_wake_timeout(make_trace(tmp_path, error_changes(1005.0 + 20010.0)), 1000.0) == []
    assert checks.check_wake_timeout(make_trace(tmp_path, error_changes(1005.0 + 10005.0)), 1000.0)
    assert checks.check_wake_timeout(make_trace(tmp_path, calibrated()), 1000.0)


def test_wake_stall_counts_from_the_last_firing(tmp_path):
    print("checking the timeout after a firing seen at 4,005 ns")
    trace = make_trace(tmp_path, error_changes(4005.0 + 20010.0))
    assert checks.check_wake_timeout(trace, 1000.0, 4005.0) == []
    assert checks.check_wake_timeout(trace, 1000.0)
    assert checks.check_wake_timeout(make_trace(tmp_path, error_changes(1005.0 + 20010.0)), 1000.0, 4005.0)


def test_settle_passes(tmp_path):
    assert checks.check_settle(make_trace(tmp_path, calibrated()), 1000.0) == []


def test_settle_catches_a_late_column_enable(tmp_path):
    trace = make_trace(tmp_path, calibrated(enable_at=CAL_END + 10.0))
    assert checks.check_settle(trace, 1000.0)


def test_settle_catches_a_short_settling(tmp_path):
    trace = make_trace(tmp_path, calibrated(windows=((DONE - 10.0, 153),)))
    assert checks.check_settle(trace, 1000.0)


def test_codes_pass(tmp_path):
    trace = make_trace(tmp_path, calibrated())
    assert checks.check_codes(trace, FIRINGS, 1000.0) == []


@pytest.mark.parametrize("code", [152, 154, 76])
def test_codes_catch_a_wrong_count(tmp_path, code):
    trace = make_trace(tmp_path, calibrated(windows=((DONE, code),)))
    assert checks.check_codes(trace, FIRINGS, 1000.0)


def test_codes_catch_a_long_done(tmp_path):
    changes = [row for row in calibrated() if not (row[1] == "done" and row[2] == 0)]
    changes.append((DONE + 20.0, "done", 0))
    assert checks.check_codes(make_trace(tmp_path, changes), FIRINGS, 1000.0)


def test_codes_catch_a_stale_done(tmp_path):
    changes = calibrated() + [(50000.0, "done", 1), (50010.0, "done", 0)]
    assert checks.check_codes(make_trace(tmp_path, changes), FIRINGS, 1000.0)


def test_codes_catch_missing_windows(tmp_path):
    trace = make_trace(tmp_path, calibrated(windows=()))
    assert checks.check_codes(trace, FIRINGS, 1000.0)
    with pytest.raises(ControllerError):
        checks.check_codes(trace, [], 1000.0)


def test_back_to_back_passes(tmp_path):
    trace = make_trace(tmp_path, calibrated(windows=((DONE, 153), (DONE + 107100.0, 153))))
    assert checks.check_back_to_back(trace, FIRINGS, 1000.0) == []


def test_back_to_back_catches_a_lost_firing(tmp_path):
    trace = make_trace(tmp_path, calibrated(windows=((DONE, 153), (DONE + 107100.0, 152))))
    assert checks.check_back_to_back(trace, FIRINGS, 1000.0)


def test_back_to_back_catches_a_gap(tmp_path):
    trace = make_trace(tmp_path, calibrated(windows=((DONE, 153), (DONE + 107110.0, 153))))
    assert checks.check_back_to_back(trace, FIRINGS, 1000.0)


def test_saturation(tmp_path):
    fast = CALIBRATION + [117503.0 + 200.0 * j for j in range(700)]
    assert checks.check_saturation(make_trace(tmp_path, calibrated(windows=((DONE, 255),))), fast, 1000.0) == []
    assert checks.check_saturation(make_trace(tmp_path, calibrated(windows=((DONE, 254),))), fast, 1000.0)
    assert checks.check_saturation(make_trace(tmp_path, calibrated(windows=((DONE, 255),))), FIRINGS, 1000.0)


def test_busy_with_start_held(tmp_path):
    trace = make_trace(tmp_path, calibrated(), end_ns=DONE + 1000.0)
    assert checks.check_busy(trace, 1000.0, start_held=True) == []
    trace = make_trace(tmp_path, calibrated(busy_ready=True), end_ns=DONE + 1000.0)
    assert checks.check_busy(trace, 1000.0, start_held=True)


def test_busy_low_in_ready(tmp_path):
    settled = CAL_END + 2000.0
    opened = settled + 5000.0
    base = [row for row in calibrated(busy_ready=True, windows=()) if row[1] != "busy" or row[0] < settled]
    base += [(settled, "busy", 0), (opened, "busy", 1), (opened + 107100.0, "busy", 0),
             (opened + 107100.0, "done", 1), (opened + 107100.0, "code", 153), (opened + 107110.0, "done", 0)]
    assert checks.check_busy(make_trace(tmp_path, base), 1000.0) == []
    swapped = [row for row in base if row[1] != "busy" or row[0] < settled] + [(opened, "busy", 0)]
    swapped = [row for row in swapped if not (row[1] == "busy" and row[0] == settled)]
    assert checks.check_busy(make_trace(tmp_path, swapped), 1000.0)


def test_off(tmp_path):
    trace = make_trace(tmp_path, calibrated())
    assert checks.check_off(trace, 0.0, 1000.0, reset=True) == []
    assert checks.check_off(trace, 0.0, 2000.0)
    assert checks.check_off(trace, CAL_END + 100.0, CAL_END + 200.0, reset=True)


def test_reset_log():
    log = "reset: asserted\nunknown_outputs = 3\nreset: finished\n"
    assert reset.parse(log) == 3
    assert reset.parse(log.replace("= 3", "= 0")) == 0
    with pytest.raises(ControllerError):
        reset.parse("unknown_outputs = 0\n")
    with pytest.raises(ControllerError):
        reset.parse("reset: finished\n")
    with pytest.raises(ControllerError):
        reset.parse("unknown_outputs = 0\nunknown_outputs = 1\nreset: finished\n")
