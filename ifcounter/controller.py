"""Verilator build of the controller."""

import bisect
import subprocess
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ifc_ctrl.sv"
HARNESS = ROOT / "sim" / "verilator" / "ifc_ctrl_tb.cpp"

INPUTS = ("rst_n", "en", "start", "fire")
OUTPUTS = {
    "ana_en": 1,
    "cal": 1,
    "column_enable": 1,
    "done": 1,
    "busy": 1,
    "cal_error": 1,
    "code": 8,
    "tcnt": 15,
}


class ControllerError(MeasureError):
    """The controller build or run failed, or its trace can't be read."""


def build(folder):
    """Verilate rtl/ifc_ctrl.sv with the harness into folder and return the binary."""
    folder = Path(folder).resolve()
    objects = folder / "obj_dir"
    folder.mkdir(parents=True, exist_ok=True)
    command = [
        "verilator", "--cc", "--exe", "--build", "-j", "2",
        "--top-module", "ifc_ctrl", "--Mdir", str(objects), "-o", "ifc_ctrl_tb",
        "-CFLAGS", "-O1",
        str(RTL), str(HARNESS),
    ]
    log = folder / "verilator.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    binary = objects / "ifc_ctrl_tb"
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise ControllerError(f"verilator build failed in {folder}:\n{tail}")
    return binary


def fire_stimulus(times_ns, width_ns=3.0):
    """Fire pulses of width_ns rising at times_ns."""
    times = sorted(float(time) for time in times_ns)
    if width_ns <= 0:
        raise ControllerError(f"fire pulse width {width_ns} ns is not positive")
    for first, second in zip(times, times[1:]):
        if second - first <= width_ns:
            raise ControllerError(f"fire pulses at {first} and {second} ns overlap")
    stimulus = []
    for time in times:
        stimulus.append((time, "fire", 1))
        stimulus.append((time + width_ns, "fire", 0))
    return stimulus


def write_stimulus(path, stimulus):
    """Write (time_ns, signal, level) changes in time order."""
    rows = sorted(stimulus, key=lambda change: change[0])
    lines = []
    for time, signal, level in rows:
        if signal not in INPUTS or level not in (0, 1) or not 0 <= time < float("inf"):
            raise ControllerError(f"bad stimulus change {(time, signal, level)}")
        lines.append(f"{time:.3f} {signal} {int(level)}")
    Path(path).write_text("\n".join(lines) + "\n")


class Trace:
    """Output changes of one controller run."""

    def __init__(self, changes, end_ns):
        self.changes = changes
        self.end_ns = end_ns
        self._times = {name: [time for time, _ in rows] for name, rows in changes.items()}

    def value_at(self, name, time_ns):
        """Value of an output just after time_ns, changes at time_ns included."""
        if name not in self.changes:
            raise ControllerError(f"no output {name} in the trace")
        index = bisect.bisect_right(self._times[name], time_ns) - 1
        if index < 0:
            raise ControllerError(f"{name} has no value at {time_ns} ns")
        return self.changes[name][index][1]

    def rising(self, name):
        """Times where a one-bit output rises."""
        rows = self.changes[name]
        return [time for (time, value), (_, last) in zip(rows[1:], rows) if value and not last]

    def falling(self, name):
        """Times where a one-bit output falls."""
        rows = self.changes[name]
        return [time for (time, value), (_, last) in zip(rows[1:], rows) if last and not value]

    def done_codes(self):
        """(time_ns, code) at every rising edge of done."""
        return [(time, self.value_at("code", time)) for time in self.rising("done")]


def read_trace(path, end_ns):
    """Parse a harness trace, raising on a missing, garbled or incomplete file."""
    path = Path(path)
    if not path.is_file():
        raise ControllerError(f"{path}: no trace")
    changes = {name: [] for name in OUTPUTS}
    last = 0.0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3 or words[1] not in OUTPUTS:
                raise ValueError
            time, name, value = float(words[0]), words[1], int(words[2])
        except ValueError:
            raise ControllerError(f"{path}:{number}: unparsed line '{line}'") from None
        if not 0 <= time <= end_ns + 1e-6 or time < last:
            raise ControllerError(f"{path}:{number}: time {time} ns out of order or range")
        if not 0 <= value < 2 ** OUTPUTS[name]:
            raise ControllerError(f"{path}:{number}: {name} = {value} does not fit {OUTPUTS[name]} bits")
        rows = changes[name]
        if rows and rows[-1][1] == value:
            raise ControllerError(f"{path}:{number}: {name} repeats {value}, not a change")
        if not rows and time != 0:
            raise ControllerError(f"{path}:{number}: {name} has no value at 0 ns")
        rows.append((time, value))
        last = time
    empty = [name for name, rows in changes.items() if not rows]
    if empty:
        raise ControllerError(f"{path}: no value of {', '.join(empty)}")
    return Trace(changes, end_ns)


def run(binary, stimulus, end_ns, folder):
    """Run the harness on stimulus until end_ns and return its trace."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_path = folder / "stimulus.txt"
    trace_path = folder / "trace.txt"
    write_stimulus(stimulus_path, stimulus)
    trace_path.unlink(missing_ok=True)
    result = subprocess.run([str(binary), str(stimulus_path), str(trace_path), f"{end_ns:.3f}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ControllerError(f"harness failed ({result.returncode}): {result.stderr.strip()}")
    return read_trace(trace_path, end_ns)
