"""Readers of the datasheet plots."""

import pytest

from ifcounter.datasheet import printed_figures, read_csv, timeline_phases
from ifcounter.measure import MeasureError

TIMELINE = """time_us,event
0.0000,en rises
0.6448,first firing (transistors)
114.6650,cal falls
114.6650,column_enable rises
116.6650,busy falls
116.6750,busy rises
224.3850,"done, code = 255"
"""


def test_figures_among_text(tmp_path):
    print("checking figures read between progress lines")
    log = tmp_path / "command.log"
    log.write_text("model: corner typ, 1.2 V\ninl_lsb = 0.465\nmodel: channel\nperiod_ns = 838.2\n")
    assert printed_figures(log) == {"inl_lsb": 0.465, "period_ns": 838.2}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("inl_lsb = 0.4x5\n")
    with pytest.raises(MeasureError):
        printed_figures(log)


def test_output_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: corner typ\n")
    with pytest.raises(MeasureError):
        printed_figures(log)
    with pytest.raises(MeasureError):
        printed_figures(tmp_path / "missing.log")


def test_timeline_phases(tmp_path):
    print("checking the phases of a first conversion")
    path = tmp_path / "timeline.csv"
    path.write_text(TIMELINE)
    assert timeline_phases(path) == (0.6448, 114.665, 116.675, 224.385)


def test_timeline_without_done_fails(tmp_path):
    path = tmp_path / "timeline.csv"
    path.write_text(TIMELINE.rsplit("224.3850", 1)[0])
    with pytest.raises(MeasureError):
        timeline_phases(path)


def test_empty_values_are_dropped(tmp_path):
    path = tmp_path / "transitions.csv"
    path.write_text("k,current_ua,distance_lsb\n1,0.002,\n6,0.0236,0.41\n7,0.0275,0.40\n")
    table = read_csv(path, ["k", "current_ua", "distance_lsb"])
    assert list(table["k"]) == [6, 7]
    with pytest.raises(MeasureError):
        read_csv(path, ["k", "code"])
