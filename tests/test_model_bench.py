"""Helpers of the model bench"""

import pytest

from ifcounter.model import bench


def test_logged_value():
    text = "Reference value : 1e3\ngain_dc = 98.0899\nonoise_total = 0.0230474\n"
    assert bench.logged_value(text, "gain_dc") == pytest.approx(98.0899)
    assert bench.logged_value(text, "onoise_total") == pytest.approx(0.0230474)


def test_logged_value_missing_or_garbled():
    with pytest.raises(bench.BenchError):
        bench.logged_value("gain_dc = 98\n", "onoise_total")
    with pytest.raises(bench.BenchError):
        bench.logged_value("gain_dc = \n", "gain_dc")
    with pytest.raises(bench.BenchError):
        bench.logged_value("Error: &gain[0]: no such variable.\ngain_dc = \n", "gain_dc")


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Corner()


def test_log_trouble_reads_whole_words():
    print("checking that a node named cal_error is no ngspice error")
    log = "Doing analysis at TEMP = 27\ncal_error                                    0\nNo. of Data Rows : 10\n"
    assert bench.log_trouble(log) == []
    for line in ("Error: no such vector v(fire)", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"):
        assert bench.log_trouble(log + line + "\n") == [line]
