"""Reset test of the controller in Icarus."""

import re
import subprocess
from pathlib import Path

from ..controller import RTL, ROOT, ControllerError

TESTBENCH = ROOT / "sim" / "icarus" / "ifc_ctrl_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def parse(text):
    """Unknown output bits from the testbench log, which must have run to its end."""
    lines = text.splitlines()
    counts = [int(match.group(1)) for match in map(FIGURE.match, lines) if match]
    if len(counts) != 1:
        raise ControllerError(f"reset test printed {len(counts)} unknown_outputs lines, expected one")
    if "reset: finished" not in lines:
        raise ControllerError("reset test did not finish")
    return counts[0]


def run(folder):
    """Compile and run the reset test in folder, echo its log and return the unknown bits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ifc_ctrl_reset.vvp"
    print("logic: compiling the reset test in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ControllerError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ControllerError(f"vvp failed ({result.returncode}): {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if line.startswith("reset:"):
            print(f"logic: {line}", flush=True)
    return parse(result.stdout)
