"""Model bench: block fits, INL and the first conversion."""

import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import controller
from ..measure import MeasureError, read_table
from ..measure import ical as ical_measure
from ..measure.firing import firing_times as fire_edges, rising_edges, settled_period
from . import conversion, decks, fit
from .channel import ModelError, Parameters, firing_times_stepped

CORE_PLAIN = [1.0, 0.5, 0.2]
CORE_BOOSTED = [0.2, 0.1, 0.05, 0.02]
INPUT_FRACTIONS = [1.0, 0.5, 0.2, 0.05, 0.02]
INPUT_HOLD = 1e-6
KNEE_ABOVE_REF = 20e-3
TRIP_RAMP = 3e-6
LEAK_ABOVE_REF = [0.03, 0.18, 0.33]
LEAK_FIRST = 25e-6
LEAK_FLAT = 4e-6
CHANNEL_FRACTION = 0.5
# Run 9 us before the five periods, because the period settles within 0.02% only about 10 us after enable
CHANNEL_SETTLE = 9e-6
CHANNEL_PERIODS = 5
CHANNEL_TOLERANCE = 2e-4
STARTUP_STOP = 3.2e-6
STARTUP_FIRINGS = 3
T_RELEASE_NS = 500.0
T_ENABLE_NS = 1000.0
TIMELINE_END_NS = 400e3
FIRST_INPUT = 1e-6
SWEEP_FRACTIONS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.95, 1.0, 1.1, 1.2]
MARGIN = 1.3
# Four simulations at a time, each ngspice on one thread
WORKERS = 4
TROUBLE = re.compile(r"\berror\b|\baborted\b|too small", re.IGNORECASE)


class BenchError(MeasureError):
    """A block simulation of the model bench failed."""


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.i_fs = float(os.environ["SIGNOFF_I_FS"])
            self.v_ref = float(os.environ["SIGNOFF_V_REF"])
            self.v_r = float(os.environ["SIGNOFF_V_R"])
            self.clock = 1 / float(os.environ["SIGNOFF_F_CLK"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from None
        seed = os.environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else 1
        self.nominal = Parameters.nominal()

    def estimate(self, current):
        """A generous firing period for sizing a run, from the design values."""
        return MARGIN * self.nominal.period(current)


def log_trouble(text):
    """Lines of an ngspice log that report an error, an abort or a time step too small.

    Whole words are matched, since the log also lists nodes such as cal_error.
    """
    return [line for line in text.splitlines() if TROUBLE.search(line)]


def simulate(corner, name, text, tables):
    """Write and run one deck in the run folder, failing on any ngspice error."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    for table in tables:
        (corner.folder / table).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = log_trouble(text)
    if result.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {' / '.join(trouble[:3])}")
    missing = [table for table in tables if not (corner.folder / table).is_file()]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")
    return text


def logged_value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                break
    raise BenchError(f"no value of {name} in the log")


def run_ical(corner):
    say("I_cal mirror, static run")
    simulate(corner, "ical", decks.ical_deck("I_cal into the input stage", corner.header, corner.netlist),
             ["ical.dat"])
    return ical_measure.measure(corner.folder / "ical.dat")["i_cal_ua"] * 1e-6


def run_trip(corner):
    say("comparator trip on a slow ramp")
    simulate(corner, "trip", decks.trip_deck("Comparator trip on a slow ramp", corner.header, corner.netlist,
                                             TRIP_RAMP, "trip.dat"), ["trip.dat"])
    table = read_table(corner.folder / "trip.dat", ["time", "v(vint)", "v(fire)", "v(vdd)"])
    return fit.static_trip(table["time"], table["v(vint)"], table["v(fire)"], table["v(vdd)"])


def run_leak(corner):
    say("node leakage on held levels at zero input")
    levels = [corner.v_ref + above for above in LEAK_ABOVE_REF] + [corner.v_r]
    simulate(corner, "leak", decks.leak_deck("Node leakage on held levels", corner.header, corner.netlist,
                                             levels, LEAK_FIRST, LEAK_FLAT, "leak.dat"), ["leak.dat"])
    table = read_table(corner.folder / "leak.dat", ["time", "v(xdut.vint)", "i(vhold)"])
    return fit.fit_leak(table["time"], table["v(xdut.vint)"], table["i(vhold)"], len(levels))


def run_core(corner, fraction, boosted, trip):
    """Firings of ifc_core under a sink at one fraction of full scale."""
    current = fraction * corner.i_fs
    knee = corner.v_ref + KNEE_ABOVE_REF
    if boosted:
        boost = corner.i_fs - current
        fast = corner.nominal.capacitance * (corner.v_r - knee) / corner.i_fs
        slow = corner.nominal.capacitance * (knee - corner.v_ref + 10e-3) / current
        firing = MARGIN * (fast + slow) + 10e-9
        firings = 2
    else:
        boost = 0.0
        firing = corner.estimate(current)
        firings = 3 if fraction >= 1 else 2
    stop = 20e-9 + firings * firing
    name = f"core_{round(fraction * 100):03d}{'_pulled' if boosted else ''}"
    say(f"core at {fraction * 100:g}% of full scale{' with the fast pull' if boosted else ''}, {stop * 1e6:.2f} us")
    text = decks.core_deck(f"Core firings at {fraction * 100:g}% of full scale", corner.header, corner.netlist,
                           current, boost, knee, stop, f"{name}.dat")
    simulate(corner, name, text, [f"{name}.dat"])
    table = read_table(corner.folder / f"{name}.dat", ["time", "v(vint)", "v(xcore.rst_gate)", "v(vdd)"])
    events = fit.core_firings(table["time"], table["v(vint)"], table["v(xcore.rst_gate)"], table["v(vdd)"], trip)
    if len(events) < 2:
        raise BenchError(f"{name}: {len(events)} firings, need 2")
    return {"fraction": fraction, "current": current, "boosted": boosted, "events": events}


def run_input(corner, fraction, core, trip, reset):
    """Charge that the input stage adds to each firing, with its node swept as the core swings it."""
    current = fraction * corner.i_fs
    top = corner.v_r - core["reset_error"] - core["reset_resistance"] * current
    ramp = core["capacitance"] * (top - trip) / current
    name = f"input_{round(fraction * 100):03d}"
    say(f"input stage at {fraction * 100:g}% of full scale under the node's sawtooth, "
        f"{(INPUT_HOLD + 2 * (ramp + reset)) * 1e6:.2f} us")
    text = decks.input_deck(f"Input stage at {fraction * 100:g}% of full scale", corner.header, corner.netlist,
                            current, top, trip, INPUT_HOLD, ramp, reset, f"{name}.dat")
    simulate(corner, name, text, [f"{name}.dat"])
    table = read_table(corner.folder / f"{name}.dat", ["time", "v(vint)", "i(vint)"])
    start = INPUT_HOLD + ramp + reset
    charge = fit.input_charge(table["time"], table["i(vint)"], current, start, start + ramp)
    return current, charge, top - trip


def run_noise(corner, trip):
    say("comparator .noise at the trip")
    text = simulate(corner, "noise", decks.noise_deck("Comparator noise at the trip", corner.header,
                                                      corner.netlist, trip), [])
    gain = logged_value(text, "gain_dc")
    output = logged_value(text, "onoise_total")
    return fit.input_noise(output, gain), gain


def run_channel(corner):
    current = CHANNEL_FRACTION * corner.i_fs
    stop = 0.1e-6 + CHANNEL_SETTLE + CHANNEL_PERIODS * corner.estimate(current)
    say(f"channel at {CHANNEL_FRACTION * 100:g}% of full scale, {stop * 1e6:.2f} us")
    simulate(corner, "channel", decks.channel_deck("Channel at half of full scale", corner.header, corner.netlist,
                                                   CHANNEL_FRACTION, stop, "channel.dat"), ["channel.dat"])
    table = read_table(corner.folder / "channel.dat", ["time", "v(fire)", "v(vdd)"])
    edges = fire_edges(table["time"], table["v(fire)"], table["v(vdd)"])
    return settled_period(edges, CHANNEL_TOLERANCE, CHANNEL_PERIODS - 2)[0]


def run_startup(corner):
    cosim = decks.ROOT / "build" / "cosim" / "ifc_ctrl_cosim.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing, run make cosim")
    say(f"channel with ifc_ctrl in d_cosim from enable, {STARTUP_STOP * 1e6:.2f} us")
    simulate(corner, "startup", decks.startup_deck("Channel start-up with the controller", corner.header,
                                                   corner.netlist, STARTUP_STOP, "startup.dat"),
             ["startup.dat"])
    table = read_table(corner.folder / "startup.dat", ["time", "v(fire)", "v(vdd)", "v(en)", "v(cal)"])
    half = float(np.median(table["v(vdd)"])) / 2
    enable = rising_edges(table["time"], table["v(en)"], half)
    if enable.size != 1:
        raise BenchError(f"en rose {enable.size} times in the start-up run")
    edges = fire_edges(table["time"], table["v(fire)"], table["v(vdd)"])
    edges = edges[edges > enable[0]]
    if edges.size < STARTUP_FIRINGS:
        raise BenchError(f"{edges.size} firings in the start-up run, need {STARTUP_FIRINGS}")
    return edges, float(enable[0])


def assemble(corner, trip, leak, inputs, noise, core_charge, delay, width):
    """Parameters of this corner from the block fits."""
    charge = fit.combine_charge(core_charge, inputs, trip, corner.v_r)
    parameters = Parameters(
        capacitance=charge["capacitance"], v_r=corner.v_r, v_ref=corner.v_ref, trip_offset=trip - corner.v_ref,
        reset_error=charge["reset_error"], reset_resistance=charge["reset_resistance"],
        delay_fixed=delay["delay_fixed"], delay_root=delay["delay_root"], delay_lag=delay["delay_lag"],
        reset_width=width, leak=leak["leak"], comparator_noise=noise,
    ).with_noise(corner.temp + 273.15)
    parameters.check()
    return parameters, charge


def fit_core(corner, trip, cores):
    """Charge, delay law and reset width of ifc_core alone, whose node has no input stage to leak."""
    charge = fit.fit_charge([(core["current"], core["events"], 0.0) for core in cores if not core["boosted"]],
                            trip, corner.v_r)
    slopes, delays, widths = [], [], []
    for core in cores:
        slope = core["current"] / charge["capacitance"]
        for event in core["events"][1:]:
            slopes.append(slope)
            delays.append(event["start"] - event["crossing"])
            widths.append(event["release"] - event["start"])
    return charge, fit.fit_delay(slopes, delays), float(np.mean(widths))


def first_conversion(corner, parameters, i_cal, startup_edges, enable):
    """Drive ifc_ctrl's RTL with the transistor start-up firings, then the model's, to the first done."""
    build = corner.folder / "controller"
    say("verilating ifc_ctrl with the harness")
    binary = controller.build(build)
    offset = T_ENABLE_NS * 1e-9 - enable
    measured = [(edge + offset) for edge in startup_edges]
    release = measured[-1] + parameters.reset_width
    end = TIMELINE_END_NS * 1e-9

    def stimulus(steps):
        model = firing_times_stepped(parameters, steps, release, end, seed=corner.seed)
        times = np.concatenate([measured, model]) * 1e9
        changes = [(0.0, "rst_n", 0), (T_RELEASE_NS, "rst_n", 1), (0.0, "en", 0), (T_ENABLE_NS, "en", 1),
                   (0.0, "start", 1)]
        return changes + controller.fire_stimulus(times), times

    # Find when the column is enabled, then step the input there
    say("controller timeline at I_cal")
    changes, _ = stimulus([(0.0, i_cal)])
    trace = controller.run(binary, changes, TIMELINE_END_NS, build / "pass1")
    column = trace.rising("column_enable")
    if not column:
        error = trace.rising("cal_error")
        raise BenchError("the column was never enabled" + (f", cal_error at {error[0] / 1e3:.2f} us" if error else ""))
    switch = column[0] * 1e-9
    say(f"controller timeline with {FIRST_INPUT * 1e6:g} uA from column_enable at {switch * 1e6:.2f} us")
    changes, fires = stimulus([(0.0, i_cal), (switch, FIRST_INPUT)])
    trace = controller.run(binary, changes, TIMELINE_END_NS, build / "pass2")
    done = trace.done_codes()
    if not done:
        raise BenchError("no done in the first conversion")
    return trace, fires, done[0]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def timeline_rows(trace, fires, done, measured):
    at = T_ENABLE_NS
    rows = [(0.0, "en rises")]
    rows.append(((fires[0] - at) / 1e3, "first firing (transistors)"))
    rows.append(((fires[measured - 1] - at) / 1e3, f"last of {measured} transistor firings, model from here"))
    for name in ("ana_en", "cal", "column_enable", "busy", "cal_error"):
        for time in trace.rising(name):
            rows.append(((time - at) / 1e3, f"{name} rises"))
        for time in trace.falling(name):
            rows.append(((time - at) / 1e3, f"{name} falls"))
    for time, value in trace.changes["tcnt"][1:]:
        rows.append(((time - at) / 1e3, f"tcnt = {value}"))
    rows.append(((done[0] - at) / 1e3, f"done, code = {done[1]}"))
    return sorted(rows)


def main():
    corner = Corner()
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", corner.folder / ".spiceinit")
    say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures_of_corner(corner, pool)
    say("done")


def figures_of_corner(corner, pool):
    # Start the two long channel runs beside the block runs, which need none of their results
    channel_job = pool.submit(run_channel, corner)
    startup_job = pool.submit(run_startup, corner)

    # Block runs
    ical_job = pool.submit(run_ical, corner)
    leak_job = pool.submit(run_leak, corner)
    trip = run_trip(corner)
    core_jobs = [pool.submit(run_core, corner, fraction, False, trip) for fraction in CORE_PLAIN]
    core_jobs += [pool.submit(run_core, corner, fraction, True, trip) for fraction in CORE_BOOSTED]
    noise_job = pool.submit(run_noise, corner, trip)
    i_cal = ical_job.result()
    figure("i_cal_ua", i_cal * 1e6)
    figure("trip_mv", (trip - corner.v_ref) * 1e3)
    leak = leak_job.result()
    figure("leak_na", float(np.max(np.abs(leak["leaks"]))) * 1e9)
    figure("leak_low_na", leak["leaks"][0] * 1e9)
    figure("leak_high_na", leak["leaks"][-1] * 1e9)
    cores = [job.result() for job in core_jobs]
    core_charge, delay, width = fit_core(corner, trip, cores)
    figure("core_capacitance_pf", core_charge["capacitance"] * 1e12)
    input_jobs = [pool.submit(run_input, corner, fraction, core_charge, trip, width) for fraction in INPUT_FRACTIONS]
    inputs = [job.result() for job in input_jobs]
    noise, gain = noise_job.result()

    # Fit this corner
    parameters, charge = assemble(corner, trip, leak, inputs, noise, core_charge, delay, width)
    full = corner.i_fs
    figure("input_capacitance_ff", charge["input_capacitance"] * 1e15)
    figure("charge_fit_residual_fc", charge["residual"] * 1e15)
    for core in cores:
        if core["fraction"] == 0.2:
            mean = np.mean([event["start"] - event["crossing"] for event in core["events"][1:]])
            figure(f"delay_ns_20pct_{'pulled' if core['boosted'] else 'plain'}", mean * 1e9)
    figure("charge_pc", parameters.charge(full) * 1e12)
    figure("capacitance_pf", parameters.capacitance * 1e12)
    figure("reset_error_mv", parameters.reset_error * 1e3)
    figure("reset_resistance_kohm", parameters.reset_resistance / 1e3)
    figure("reset_ns", parameters.reset_width * 1e9)
    figure("delay_ns_fs", parameters.delay(full) * 1e9)
    figure("delay_ns_half", parameters.delay(full / 2) * 1e9)
    figure("delay_ns_2pct", parameters.delay(0.02 * full) * 1e9)
    figure("delay_fit_residual_ps", delay["delay_residual"] * 1e12)
    figure("dead_ns_fs", parameters.dead_time(full) * 1e9)
    figure("ktc_uv", parameters.reset_noise * 1e6)
    figure("comparator_gain", abs(gain))
    figure("comparator_noise_uv", noise * 1e6)
    figure("jitter_ps", noise / parameters.slope(full) * 1e12)
    print("model: comparator noise and jitter are estimates from .noise at the static trip, "
          "since ngspice has no periodic noise analysis", flush=True)

    # Period against the transistors
    channel_period = channel_job.result()
    model_period = parameters.period(CHANNEL_FRACTION * full)
    error = 100 * (model_period / channel_period - 1)
    figure("period_channel_ns", channel_period * 1e9)
    figure("period_model_ns", model_period * 1e9)
    figure("period_error_signed_pct", error)
    figure("period_error_pct", abs(error))

    # Linearity after calibration with this corner's own I_cal
    result = conversion.inl(parameters.period, i_cal, full, corner.clock)
    figure("tcnt", result["tcnt"])
    figure("inl_lsb", result["inl_lsb"])
    window = result["tcnt"] * corner.clock
    grid = np.linspace(0.005, 1.1, 880) * full
    write_csv(corner.folder / "transfer.csv", ["current_ua", "code"],
              [(f"{i * 1e6:.6f}", f"{code:.5f}") for i, code in zip(grid, conversion.transfer(parameters.period, window, grid))])
    distances = dict(zip(result["used"], result["distance"]))
    write_csv(corner.folder / "transitions.csv", ["k", "current_ua", "distance_lsb"],
              [(int(k), f"{i * 1e6:.6f}", f"{distances[k]:.5f}" if k in distances else "")
               for k, i in zip(result["codes"], result["currents"])])
    write_csv(corner.folder / "period.csv", ["current_ua", "period_ns"],
              [(f"{fraction * full * 1e6:.4f}", f"{parameters.period(fraction * full) * 1e9:.4f}")
               for fraction in SWEEP_FRACTIONS])

    # First conversion from enable
    edges, enable = startup_job.result()
    figure("first_fire_us", (edges[0] - enable) * 1e6)
    trace, fires, done = first_conversion(corner, parameters, i_cal, edges, enable)
    figure("tcnt_rtl", trace.changes["tcnt"][-1][1])
    figure("first_code", done[1])
    figure("first_done_us", (done[0] - T_ENABLE_NS) / 1e3)
    write_csv(corner.folder / "timeline.csv", ["time_us", "event"],
              [(f"{time:.4f}", event) for time, event in timeline_rows(trace, fires, done, len(edges))])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
