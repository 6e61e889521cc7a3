"""Datasheet plots from signoff's tables and run folders."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, read_table  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FRACTIONS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.95, 1.0)


def printed_figures(path):
    """{name: value} from the 'name = number' lines of a bench's output, other lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such output")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: unparsed figure line '{line}'") from None
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def row_values(spec, row):
    """{where: value} of one row in signoff's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    with path.open() as handle:
        values = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    if not values:
        raise MeasureError(f"{path}: no values of row {row}")
    return values


def read_csv(path, columns):
    """{name: array} of the named columns of a CSV file with a header line, rows with an empty value dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    with path.open() as handle:
        lines = list(csv.DictReader(handle))
    if not lines or any(name not in lines[0] for name in columns):
        raise MeasureError(f"{path}: no columns {columns}")
    lines = [line for line in lines if all(line[name].strip() for name in columns)]
    if not lines:
        raise MeasureError(f"{path}: no columns {columns}")
    try:
        return {name: np.array([float(line[name]) for line in lines]) for name in columns}
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None


def finish(figure, image):
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    plt.close(figure)
    print(f"wrote {image}")


def period_plot(spec, image):
    """Transistor sweep periods against input current at each corner, with the model's curve."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        periods = [printed_figures(Path(spec) / "sweep" / f"{corner}_frac_{fraction}" / "post.log")["period_ns"]
                   for fraction in FRACTIONS]
        axis.loglog(np.array(FRACTIONS), periods, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        model = read_csv(Path(spec) / "model" / corner / "period.csv", ["current_ua", "period_ns"])
        axis.loglog(model["current_ua"], model["period_ns"], "-", color=COLOURS[corner], linewidth=0.8,
                    label=f"{corner}, model")
    axis.set_xlabel("input current (uA)")
    axis.set_ylabel("firing period (ns)")
    axis.set_title("Firing period against input current")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, image)


def dead_time_plot(spec, image):
    """Dead time at each corner against the row and the stretch goal."""
    values = row_values(spec, "dead_time")
    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.bar(CORNERS, [values[corner] for corner in CORNERS], color=[COLOURS[corner] for corner in CORNERS])
    for corner in CORNERS:
        axis.text(corner, values[corner] + 0.1, f"{values[corner]:.2f}", ha="center", fontsize=8)
    axis.axhline(8, color="black", linewidth=0.8, label="row, 8 ns")
    axis.axhline(5, color="grey", linestyle="--", linewidth=0.8, label="stretch at slow, 5 ns")
    axis.set_ylabel("dead time at full scale (ns)")
    axis.set_title("Dead time, extracted ifc_core")
    axis.legend(fontsize=7, loc="lower right")
    finish(figure, image)


def bitline_step_plot(records, image):
    """Bitline around the 0 to 50% and 50 to 100% steps at each corner."""
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.5))
    for corner in CORNERS:
        folder = Path(records) / "spec" / "bitline_step" / corner
        table = read_table(folder / "bitline_step.dat", ["time", "v(bl)", "i(vcol_meter)"])
        figures = printed_figures(folder / "post.log")
        level = figures["level_mv"]
        for axis, start in zip(axes, (25e-6, 45e-6)):
            inside = (table["time"] > start - 1e-6) & (table["time"] < start + 10e-6)
            axis.plot(1e6 * (table["time"][inside] - start), 1e3 * table["v(bl)"][inside] - level,
                      color=COLOURS[corner], linewidth=0.7, label=corner)
    for axis, title in zip(axes, ("0 to 50% of full scale", "50 to 100% of full scale")):
        axis.axhspan(-5, 5, color="grey", alpha=0.15)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the step (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("bl less its 50% level (mV)")
    axes[1].legend(fontsize=7)
    finish(figure, image)


def transfer_plot(spec, image):
    """Model transfer curve and INL of the transitions at each corner."""
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 5.5))
    for corner in CORNERS:
        folder = Path(spec) / "model" / corner
        transfer = read_csv(folder / "transfer.csv", ["current_ua", "code"])
        transitions = read_csv(folder / "transitions.csv", ["k", "current_ua", "distance_lsb"])
        inl = printed_figures(folder / "command.log")["inl_lsb"]
        axes[0].plot(transfer["current_ua"], transfer["code"], color=COLOURS[corner], linewidth=0.8, label=corner)
        axes[1].plot(transitions["current_ua"], transitions["distance_lsb"], color=COLOURS[corner], linewidth=0.8,
                     label=f"{corner}, {inl:.2f} LSB")
    axes[0].set_ylabel("phase-averaged code")
    axes[0].set_title("Model transfer curve after calibration")
    axes[1].axhspan(-1.5, 1.5, color="grey", alpha=0.1)
    axes[1].set_ylabel("INL of transitions (LSB)")
    axes[1].set_xlabel("input current (uA)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    finish(figure, image)


def timeline_phases(path):
    """(first firing, end of CAL, first window opens, first done) in us from a model timeline table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    with path.open() as handle:
        events = [(float(line["time_us"]), line["event"]) for line in csv.DictReader(handle)]

    def first(prefix, after=0.0):
        for time, event in events:
            if event.startswith(prefix) and time >= after:
                return time
        raise MeasureError(f"{path}: no event '{prefix}'")

    firing = first("first firing")
    calibrated = first("cal falls")
    done = first("done")
    opened = max(time for time, event in events if event == "busy rises" and time < done)
    return firing, calibrated, opened, done


def timeline_plot(spec, image):
    """Phases of the first conversion from enable at each corner."""
    figure, axis = plt.subplots(figsize=(7, 2.8))
    colours = ("lightgrey", "tab:orange", "tab:purple", "tab:blue")
    names = ("enable to first firing", "WAKE and CAL", "SETTLE", "first window")
    for row, corner in enumerate(CORNERS):
        firing, calibrated, opened, done = timeline_phases(Path(spec) / "model" / corner / "timeline.csv")
        edges = (0.0, firing, calibrated, opened, done)
        for phase in range(4):
            axis.barh(row, edges[phase + 1] - edges[phase], left=edges[phase], color=colours[phase],
                      label=names[phase] if row == 0 else None)
        axis.text(done + 3, row, f"{done:.1f} us", va="center", fontsize=8)
    axis.set_yticks(range(len(CORNERS)), CORNERS)
    axis.axvline(300, color="black", linewidth=0.8)
    axis.set_xlim(0, 320)
    axis.set_xlabel("time from enable (us)")
    axis.set_title("First conversion (model with the controller's RTL)")
    axis.legend(fontsize=7, loc="upper left", ncol=4, bbox_to_anchor=(0, -0.35))
    finish(figure, image)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m ifcounter.datasheet SIGNOFF_SPEC_DIR BITLINE_STEP_RECORDS IMAGE_DIR")
    spec, records, images = Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        transfer_plot(spec, images / "transfer_inl.png")
        period_plot(spec, images / "period.png")
        dead_time_plot(spec, images / "dead_time.png")
        bitline_step_plot(records, images / "bitline_step.png")
        timeline_plot(spec, images / "first_conversion.png")
    except (MeasureError, KeyError) as error:
        sys.exit(f"datasheet plots failed: {error}")


if __name__ == "__main__":
    main(sys.argv)
