"""Slack and violation reading of the flow bench."""

import json

import pytest

from ifcounter.measure import MeasureError
from ifcounter.measure.flow import DESIGN_PATH, count_drc_markers, measure, read_slacks

MARKER = """violation type: Metal Spacing
\tsrcs: net:net107
\tbbox = (90.6150, 89.9800) - (90.8200, 90.1550) on Layer Metal2
"""


def write_slacks(folder, corner, setup, hold):
    path = folder / f"sta_{corner}.txt"
    path.write_text(f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n")
    return path


def write_run(folder, slow, fast, markers=0, drc_errors=None, antenna_nets=0):
    """Write both timing reports and the router's outputs, as the flow bench leaves them."""
    write_slacks(folder, "slow", *slow)
    write_slacks(folder, "fast", *fast)
    reports = folder / "flow" / "reports" / DESIGN_PATH
    logs = folder / "flow" / "logs" / DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(MARKER * markers)
    metrics = {
        "detailedroute__route__drc_errors": markers if drc_errors is None else drc_errors,
        "detailedroute__antenna__violating__nets": antenna_nets,
    }
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return folder


def test_known_report(tmp_path):
    print("checking one corner's report")
    path = write_slacks(tmp_path, "slow", "3.5241566218310485", "0.3443750382333065")
    assert read_slacks(path, "slow") == pytest.approx((3.5242, 0.3444), abs=1e-4)


def test_slow_worse(tmp_path):
    print("checking a worse slow corner in setup and hold")
    figures = measure(write_run(tmp_path, slow=(1.25, 0.05), fast=(4.5, 0.30)))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


def test_fast_worse(tmp_path):
    print("checking a worse fast corner in setup and hold")
    figures = measure(write_run(tmp_path, slow=(4.5, 0.30), fast=(1.25, 0.05)))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


def test_worst_taken_apart(tmp_path):
    print("checking setup from slow and hold from fast")
    figures = measure(write_run(tmp_path, slow=(0.8, 0.40), fast=(2.0, -0.02)))
    assert figures["setup_slack_ns"] == pytest.approx(0.8)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_violations_counted(tmp_path):
    print("checking three DRC markers and one antenna net")
    figures = measure(write_run(tmp_path, (1.0, 0.1), (2.0, 0.2), markers=3, antenna_nets=1))
    assert figures["drc_markers"] == 3
    assert figures["violations"] == 4


def test_clean_route(tmp_path):
    print("checking an empty DRC report reads zero")
    figures = measure(write_run(tmp_path, (1.0, 0.1), (2.0, 0.2)))
    assert figures["violations"] == 0


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, (1.0, 0.1), (2.0, 0.2))
    (tmp_path / "sta_fast.txt").unlink()
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_missing_drc_report_fails(tmp_path):
    write_run(tmp_path, (1.0, 0.1), (2.0, 0.2))
    (tmp_path / "flow" / "reports" / DESIGN_PATH / "5_route_drc.rpt").unlink()
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_missing_metrics_fail(tmp_path):
    write_run(tmp_path, (1.0, 0.1), (2.0, 0.2))
    (tmp_path / "flow" / "logs" / DESIGN_PATH / "5_2_route.json").write_text("{}")
    with pytest.raises(MeasureError):
        measure(tmp_path)


def test_report_and_metrics_disagree(tmp_path):
    write_run(tmp_path, (1.0, 0.1), (2.0, 0.2), markers=2, drc_errors=5)
    with pytest.raises(MeasureError):
        measure(tmp_path)


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_ns 1.0\n",
    "corner slow\nsetup_slack_ns 1.0\nhold_slack_ns abc\n",
    "corner slow\nsetup_slack_ns 1.0 ns\nhold_slack_ns 0.1\n",
    "corner fast\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\n",
    "corner slow\nsetup_slack_ns 1e+30\nhold_slack_ns 0.1\n",
    "corner slow\nsetup_slack_ns nan\nhold_slack_ns 0.1\n",
])
def test_garbled_slacks_fail(tmp_path, text):
    path = tmp_path / "sta_slow.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_slacks(path, "slow")


def test_garbled_drc_report_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(MARKER + "violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(MeasureError):
        count_drc_markers(path)
    path.write_text("Segmentation fault\n")
    with pytest.raises(MeasureError):
        count_drc_markers(path)
