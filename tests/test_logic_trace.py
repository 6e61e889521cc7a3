"""Controller harness, stimulus and trace parser."""

import shutil
import subprocess

import pytest

from ifcounter import controller
from ifcounter.controller import ControllerError, read_trace

FIRST = """\
0.000 ana_en 0
0.000 cal 0
0.000 column_enable 0
0.000 done 0
0.000 busy 0
0.000 cal_error 0
0.000 code 0
0.000 tcnt 0
"""


def write(tmp_path, text, name="trace.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_trace_values_and_codes(tmp_path):
    text = FIRST + "35.000 ana_en 1\n100.000 code 7\n100.000 done 1\n110.000 done 0\n210.000 code 9\n210.000 done 1\n"
    trace = read_trace(write(tmp_path, text), 300)
    assert trace.value_at("ana_en", 34.9) == 0
    assert trace.value_at("ana_en", 35.0) == 1
    assert trace.value_at("code", 150) == 7
    assert trace.rising("done") == [100.0, 210.0]
    assert trace.falling("done") == [110.0]
    assert trace.done_codes() == [(100.0, 7), (210.0, 9)]


def test_trace_code_is_taken_at_the_rising_edge(tmp_path):
    text = FIRST + "100.000 done 1\n100.000 code 200\n110.000 done 0\n110.000 code 3\n"
    trace = read_trace(write(tmp_path, text), 300)
    assert trace.done_codes() == [(100.0, 200)]


@pytest.mark.parametrize("line", [
    "40.000 ana_en\n",
    "40.000 clk 1\n",
    "forty ana_en 1\n",
    "40.000 code 256\n",
    "40.000 tcnt 32768\n",
    "40.000 done 2\n",
    "40.000 ana_en 0\n",
    "400.000 ana_en 1\n",
])
def test_trace_rejects_a_garbled_line(tmp_path, line):
    with pytest.raises(ControllerError):
        read_trace(write(tmp_path, FIRST + line), 300)


def test_trace_rejects_time_going_back(tmp_path):
    with pytest.raises(ControllerError):
        read_trace(write(tmp_path, FIRST + "50.000 ana_en 1\n40.000 cal 1\n"), 300)


def test_trace_rejects_a_missing_output(tmp_path):
    text = "".join(line + "\n" for line in FIRST.splitlines() if "tcnt" not in line)
    with pytest.raises(ControllerError):
        read_trace(write(tmp_path, text), 300)


def test_trace_rejects_a_missing_file(tmp_path):
    with pytest.raises(ControllerError):
        read_trace(tmp_path / "absent.txt", 300)


def test_value_before_the_trace_raises(tmp_path):
    trace = read_trace(write(tmp_path, FIRST), 300)
    with pytest.raises(ControllerError):
        trace.value_at("code", -1.0)
    with pytest.raises(ControllerError):
        trace.value_at("fire", 10.0)


def test_fire_stimulus_pulses():
    assert controller.fire_stimulus([500.0, 100.0], width_ns=2.5) == [
        (100.0, "fire", 1), (102.5, "fire", 0), (500.0, "fire", 1), (502.5, "fire", 0)]


def test_fire_stimulus_rejects_overlap():
    with pytest.raises(ControllerError):
        controller.fire_stimulus([100.0, 102.0])


def test_stimulus_is_written_in_time_order(tmp_path):
    path = tmp_path / "stimulus.txt"
    controller.write_stimulus(path, [(20.0, "en", 1), (0, "rst_n", 0), (10.25, "rst_n", 1)])
    assert path.read_text() == "0.000 rst_n 0\n10.250 rst_n 1\n20.000 en 1\n"
    with pytest.raises(ControllerError):
        controller.write_stimulus(path, [(5.0, "clk", 1)])


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH")
    return controller.build(tmp_path_factory.mktemp("verilator"))


def test_harness_releases_reset_on_clock_edges(binary, tmp_path):
    print("building and running the controller harness")
    stimulus = [(0, "rst_n", 0), (10.0, "rst_n", 1), (20.25, "en", 1)]
    trace = controller.run(binary, stimulus, 100.0, tmp_path)
    # Release passes two flops (15 and 25 ns), OFF leaves at the first edge with en high
    assert trace.changes["ana_en"] == [(0.0, 0), (35.0, 1)]
    assert trace.changes["cal"] == [(0.0, 0), (35.0, 1)]
    assert trace.value_at("column_enable", 100.0) == 0


def test_harness_rejects_a_malformed_stimulus(binary, tmp_path):
    path = tmp_path / "bad.txt"
    for text in ("10 en 2\n", "10 en 1\n5 start 1\n", "10 clk 1\n", "10 en 1 extra\n"):
        path.write_text(text)
        result = subprocess.run([str(binary), str(path), str(tmp_path / "t.txt"), "100"],
                                capture_output=True)
        assert result.returncode != 0, text
