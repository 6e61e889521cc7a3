"""Controller bench in Verilator and reset test in Icarus."""

from .. import controller
from ..measure import main_guard, report, run_folder
from . import checks, reset
from .checks import CLOCK_NS, CAL_FIRINGS, WAKE_FIRINGS
from .train import NOMINAL_PERIOD, train_ns

RELEASE_NS = 200.0
ENABLE_NS = 1000.0
WAKE_UP_NS = 3000.0
OFF_NS = 2000.0
GLITCH_NS = 0.5
COLUMN_SCALE = 1.6
STALL_FIRINGS = 5
WINDOW_NS = CAL_FIRINGS * NOMINAL_PERIOD * 1e9
CALIBRATION_FIRINGS = WAKE_FIRINGS + CAL_FIRINGS


def channel_firings(enable_ns, stop_ns, cal_scale=1.0, column_scale=None):
    """Firings of I_cal from enable_ns, then of the column current once CAL has counted its last."""
    calibration = train_ns(cal_scale, enable_ns + WAKE_UP_NS, stop_ns)
    if column_scale is None:
        return calibration
    calibration = calibration[:CALIBRATION_FIRINGS]
    return calibration + train_ns(column_scale, calibration[-1] + 3 * CLOCK_NS, stop_ns)


def edge_firings(calibration, windows, period_scale):
    """Column firings at period_scale, with firings seen on the last and first edges of windows."""
    # Predict the window edges from the calibration train, as the controller will count it
    end = checks.seen_at(calibration[CALIBRATION_FIRINGS - 1])
    tcnt = (end - checks.seen_at(calibration[WAKE_FIRINGS - 1])) / CLOCK_NS
    opened = end + (checks.SETTLE_CYCLES + 1) * CLOCK_NS
    edges = [opened + k * tcnt * CLOCK_NS for k in range(1, windows + 1)]

    # Place a firing 2.5 cycles before an edge, so that the state machine sees it on that edge
    aligned = [edge - 2.5 * CLOCK_NS + (CLOCK_NS if k % 2 else 0.0) for k, edge in enumerate(edges)]
    start = calibration[-1] + 3 * CLOCK_NS
    regular = train_ns(period_scale, start, edges[-1] + 100 * CLOCK_NS)
    regular = [time for time in regular if all(abs(time - edge) > 25 * CLOCK_NS for edge in aligned)]
    return sorted(regular + aligned)


def end_of(firings, windows):
    """Run length that covers settling and the given number of windows after CAL."""
    return firings[CALIBRATION_FIRINGS - 1] + 2 * CLOCK_NS * checks.SETTLE_CYCLES + windows * WINDOW_NS * 1.05


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.results = {}
        print("logic: building the controller in Verilator", flush=True)
        self.binary = controller.build(folder / "verilator")

    def run(self, name, controls, firings, end_ns, glitches=()):
        stimulus = list(controls) + controller.fire_stimulus(firings)
        if glitches:
            stimulus += controller.fire_stimulus(glitches, width_ns=GLITCH_NS)
        trace = controller.run(self.binary, stimulus, end_ns, self.folder / name)
        print(f"logic: ran {name} to {end_ns / 1000:.1f} us, {len(firings)} firings", flush=True)
        return trace

    def judge(self, name, problems):
        self.results[name] = list(problems)
        if problems:
            print(f"logic: FAIL {name}: {'; '.join(problems)}", flush=True)
        else:
            print(f"logic: pass {name}", flush=True)

    # Calibrate at the nominal period, then convert back to back
    def nominal(self):
        calibration = channel_firings(ENABLE_NS, 1e9, 1.0)[:CALIBRATION_FIRINGS]
        firings = calibration + edge_firings(calibration, 3, COLUMN_SCALE)
        end = end_of(firings, 3)
        firings = [time for time in firings if time < end]
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1), (0, "start", 1)]
        trace = self.run("nominal", controls, firings, end)
        end_of_cal = checks.calibration_end(trace, ENABLE_NS)
        if end_of_cal is not None:
            print(f"logic: tcnt {trace.value_at('tcnt', end_of_cal)} at a period of {NOMINAL_PERIOD * 1e9:.1f} ns",
                  flush=True)
        for name, problems in checks.check_calibration(trace, firings, ENABLE_NS).items():
            self.judge(name, problems)
        self.judge("settle_column_enable", checks.check_settle(trace, ENABLE_NS))
        self.judge("back_to_back", checks.check_back_to_back(trace, firings, ENABLE_NS)
                   + checks.check_codes(trace, firings, ENABLE_NS, least=3))
        return checks.check_busy(trace, ENABLE_NS, start_held=True)

    # Convert on short start pulses, so READY is held between windows
    def single(self):
        firings = channel_firings(ENABLE_NS, 1e9, 1.0, COLUMN_SCALE)
        first = firings[CALIBRATION_FIRINGS - 1] + 10000.0
        second = first + WINDOW_NS * 1.1
        end = second + WINDOW_NS * 1.1
        firings = [time for time in firings if time < end]
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1),
                    (first, "start", 1), (first + 3 * CLOCK_NS, "start", 0),
                    (second, "start", 1), (second + 3 * CLOCK_NS, "start", 0)]
        trace = self.run("single", controls, firings, end)
        problems = checks.check_codes(trace, firings, ENABLE_NS, least=2)
        if len(checks.windows(trace, ENABLE_NS)) != 2:
            problems.append(f"{len(checks.windows(trace, ENABLE_NS))} windows from two start pulses")
        return problems + checks.check_busy(trace, ENABLE_NS)

    def saturation(self):
        firings = channel_firings(ENABLE_NS, 1e9, 1.0, 0.5)
        end = end_of(firings, 2)
        firings = [time for time in firings if time < end]
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1), (0, "start", 1)]
        trace = self.run("saturation", controls, firings, end)
        self.judge("saturation", checks.check_saturation(trace, firings, ENABLE_NS))

    # Firing periods of a weak, nominal and strong I_cal
    def calibration_window(self):
        for scale, expected in ((0.5, 1), (1.0, 0), (1.35, 1)):
            end = 200000.0
            firings = channel_firings(ENABLE_NS, end, scale)
            controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1)]
            trace = self.run(f"period_{scale}", controls, firings, end)
            self.judge(f"cal_error_period_{scale}", checks.check_cal_error(trace, ENABLE_NS, expected))

    # No firing after enable, then a first firing just inside the timeout
    def wake_timeout(self):
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1)]
        trace = self.run("no_firing", controls, [], 30000.0)
        problems = checks.check_wake_timeout(trace, ENABLE_NS)
        late = train_ns(1.0, ENABLE_NS + 19100.0, 200000.0)
        trace = self.run("late_firing", controls, late, 200000.0)
        delay = (late[0] - ENABLE_NS) / 1000
        problems += [f"first firing {delay:.2f} us after en: {problem}"
                     for problem in checks.check_cal_error(trace, ENABLE_NS, 0)]
        self.judge("wake_timeout", problems)

    # Channel that stops firing inside WAKE
    def wake_stall(self):
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1)]
        firings = train_ns(1.0, ENABLE_NS + WAKE_UP_NS, 1e9)[:STALL_FIRINGS]
        trace = self.run("stall_in_wake", controls, firings, firings[-1] + 30000.0)
        self.judge("wake_stall", checks.check_wake_timeout(trace, ENABLE_NS, checks.seen_at(firings[-1])))

    # Glitch on fire as en rises
    def glitch(self):
        firings = channel_firings(ENABLE_NS, 1e9, 1.0, COLUMN_SCALE)
        end = end_of(firings, 1)
        firings = [time for time in firings if time < end]
        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1), (0, "start", 1)]
        trace = self.run("glitch", controls, firings, end, glitches=[ENABLE_NS + GLITCH_NS])
        results = checks.check_calibration(trace, firings, ENABLE_NS)
        problems = results["cal_count"] + results["cal_tcnt"]
        problems += checks.check_codes(trace, firings, ENABLE_NS)
        self.judge("glitch_at_enable", problems)

    # Drop en or rst_n inside CAL or inside the second window, then start again
    def restart(self, signal, phase):
        first = channel_firings(ENABLE_NS, 1e9, 1.0, COLUMN_SCALE)
        calibrated = first[CALIBRATION_FIRINGS - 1]
        if phase == "cal":
            toggle = ENABLE_NS + 60000.0
        else:
            toggle = calibrated + 2 * CLOCK_NS * checks.SETTLE_CYCLES + 1.5 * WINDOW_NS
        back = toggle + OFF_NS
        second = channel_firings(back, 1e9, 1.0, COLUMN_SCALE)
        end = end_of(second, 2)
        firings = [time for time in first if time < toggle] + [time for time in second if time < end]

        controls = [(0, "rst_n", 0), (RELEASE_NS, "rst_n", 1), (ENABLE_NS, "en", 1), (0, "start", 1),
                    (toggle, signal, 0), (back, signal, 1)]
        trace = self.run(f"restart_{signal}_{phase}", controls, firings, end)

        # Judge the first run, the pause and the second run
        problems = []
        if phase == "cal":
            early = checks.windows(trace, ENABLE_NS, back)
            if early:
                problems.append(f"done at {early[0][1]:.0f} ns before the restart")
        else:
            problems += checks.check_codes(trace, firings, ENABLE_NS, until_ns=toggle)
        problems += checks.check_busy(trace, ENABLE_NS, stop_ns=toggle, start_held=True)
        if signal == "rst_n":
            problems += checks.check_off(trace, toggle + 1.0, back, reset=True)
        else:
            problems += checks.check_off(trace, toggle + CLOCK_NS, back)
        for name, found in checks.check_calibration(trace, firings, back).items():
            problems += [f"{name}: {problem}" for problem in found]
        problems += checks.check_codes(trace, firings, back, least=2)
        problems += checks.check_busy(trace, back, start_held=True)
        if trace.rising("cal_error"):
            problems.append("cal_error rose")
        self.judge(f"restart_{signal}_{phase}", problems)


def main():
    folder = run_folder()
    bench = Bench(folder)

    busy = [f"start held: {problem}" for problem in bench.nominal()]
    busy += [f"start pulsed: {problem}" for problem in bench.single()]
    bench.judge("busy", busy)
    bench.saturation()
    bench.calibration_window()
    bench.wake_timeout()
    bench.wake_stall()
    bench.glitch()
    for signal in ("en", "rst_n"):
        for phase in ("cal", "convert"):
            bench.restart(signal, phase)

    failures = sum(1 for problems in bench.results.values() if problems)
    print(f"logic: {len(bench.results) - failures} of {len(bench.results)} checks passed", flush=True)
    unknown = reset.run(folder / "icarus")
    report({"failures": failures, "unknown_outputs": unknown})


if __name__ == "__main__":
    main_guard(main)
