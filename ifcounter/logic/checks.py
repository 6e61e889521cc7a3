"""Checks of controller traces against the firings that drove them."""

from ..controller import ControllerError

CLOCK_NS = 10.0
WAKE_FIRINGS = 16
CAL_FIRINGS = 255
WAKE_TIMEOUT_CYCLES = 2000
SETTLE_CYCLES = 200
CODE_FULL = 255


def seen_at(time_ns):
    """Clock edge at which the sequence acts on a firing that rises at time_ns."""
    # Work in ps like the harness. A firing exactly on an edge is taken by the next one,
    # then the toggle passes two flops and the edge detector before the state machine sees it.
    time_ps = round(time_ns * 1000)
    first_ps = 5000 + 10000 * ((time_ps - 5000) // 10000 + 1)
    return (first_ps + 20000) / 1000


def _firings(firings):
    times = [float(time) for time in firings]
    if not times:
        raise ControllerError("no firings to check against")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ControllerError("firing times are not ascending")
    return times


def _after(times, since_ns):
    return [time for time in times if time > since_ns]


def calibration_end(trace, since_ns):
    """Time where cal first falls after since_ns, or None."""
    ends = _after(trace.falling("cal"), since_ns)
    return ends[0] if ends else None


def check_calibration(trace, firings, since_ns):
    """WAKE discards 16 firings, CAL counts 255 and tcnt spans their 255 periods."""
    times = _firings(firings)
    end = calibration_end(trace, since_ns)
    if end is None:
        return {"wake_discard": ["cal never falls"], "cal_count": ["cal never falls"],
                "cal_tcnt": ["cal never falls"]}
    tcnt = trace.value_at("tcnt", end)
    start = end - tcnt * CLOCK_NS
    seen = [seen_at(time) for time in times if time >= since_ns]
    discarded = sum(1 for edge in seen if edge <= start)
    counted = sum(1 for edge in seen if start < edge <= end)
    results = {"wake_discard": [], "cal_count": [], "cal_tcnt": []}

    # Split the firings at the edge where CAL began
    if start not in seen:
        results["wake_discard"].append(f"CAL began at {start:.0f} ns, not at a firing")
    if discarded != WAKE_FIRINGS:
        results["wake_discard"].append(f"{discarded} firings discarded, expected {WAKE_FIRINGS}")
    if end not in seen:
        results["cal_count"].append(f"CAL ended at {end:.0f} ns, not at a firing")
    if counted != CAL_FIRINGS:
        results["cal_count"].append(f"{counted} firings counted, expected {CAL_FIRINGS}")

    # Compare tcnt with 255 periods of the train itself
    own = [time for time in times if time >= since_ns]
    last = WAKE_FIRINGS + CAL_FIRINGS - 1
    if len(own) <= last:
        results["cal_tcnt"].append(f"only {len(own)} firings after {since_ns:.0f} ns")
    else:
        expected = (own[last] - own[WAKE_FIRINGS - 1]) / CLOCK_NS
        if abs(tcnt - expected) > 1:
            results["cal_tcnt"].append(f"tcnt {tcnt}, 255 periods are {expected:.1f} cycles")
    if trace.value_at("cal_error", end) or trace.value_at("column_enable", end) != 1:
        results["cal_count"].append("calibration did not reach SETTLE")
    return results


def check_cal_error(trace, since_ns, expected):
    """cal_error is expected (0 or 1) at the end of the run, and column_enable only rises without it."""
    problems = []
    final = trace.value_at("cal_error", trace.end_ns)
    if final != expected:
        problems.append(f"cal_error {final} at {trace.end_ns:.0f} ns, expected {expected}")
    rises = _after(trace.rising("cal_error"), since_ns)
    enables = _after(trace.rising("column_enable"), since_ns)
    if expected and enables:
        problems.append(f"column_enable rose at {enables[0]:.0f} ns despite the error")
    if expected and trace.value_at("ana_en", trace.end_ns):
        problems.append("ana_en still high after cal_error")
    if not expected and (rises or not enables):
        problems.append("calibration did not complete cleanly")
    return problems


def check_wake_timeout(trace, enable_ns, last_seen_ns=None):
    """cal_error rises 2,000 cycles after WAKE began, or after the last firing seen in WAKE."""
    problems = []
    rises = _after(trace.rising("cal_error"), enable_ns)
    wake = _after(trace.rising("ana_en"), enable_ns - CLOCK_NS)
    if not wake:
        return ["ana_en never rose"]
    if not rises:
        return ["cal_error never rose"]
    start, since = (wake[0], "WAKE") if last_seen_ns is None else (last_seen_ns, "the last firing")
    delay = (rises[0] - start) / CLOCK_NS
    if delay != WAKE_TIMEOUT_CYCLES + 1:
        problems.append(f"cal_error {delay:.0f} cycles after {since}, expected {WAKE_TIMEOUT_CYCLES + 1}")
    if trace.value_at("ana_en", rises[0]) or trace.value_at("busy", rises[0]):
        problems.append("ana_en or busy still high in ERROR")
    return problems


def check_settle(trace, since_ns):
    """column_enable rises as CAL ends and the first window opens 200 cycles later."""
    end = calibration_end(trace, since_ns)
    enables = _after(trace.rising("column_enable"), since_ns - CLOCK_NS)
    if end is None or not enables:
        return ["calibration never ended"]
    problems = []
    if enables[0] != end:
        problems.append(f"column_enable rose at {enables[0]:.0f} ns, cal fell at {end:.0f} ns")
    if trace.value_at("column_enable", since_ns) or trace.value_at("column_enable", end - CLOCK_NS):
        problems.append("column_enable high during WAKE or CAL")
    dones = _after(trace.rising("done"), end)
    if not dones:
        return problems + ["no window after calibration"]
    opened = dones[0] - trace.value_at("tcnt", dones[0]) * CLOCK_NS
    cycles = (opened - enables[0]) / CLOCK_NS
    # With start already high, READY takes one clock before CONVERT
    if cycles != SETTLE_CYCLES + 1:
        problems.append(f"first window opened {cycles:.0f} cycles after column_enable, expected {SETTLE_CYCLES + 1}")
    return problems


def windows(trace, since_ns, until_ns=None):
    """(open_ns, done_ns, code, tcnt) of every window that ends after since_ns."""
    rows = []
    for done, code in trace.done_codes():
        if done <= since_ns or (until_ns is not None and done > until_ns):
            continue
        tcnt = trace.value_at("tcnt", done)
        rows.append((done - tcnt * CLOCK_NS, done, code, tcnt))
    return rows


def firings_in(times, opened, closed):
    return sum(1 for time in times if opened < seen_at(time) <= closed)


def check_codes(trace, firings, since_ns, until_ns=None, least=1):
    """Every window after since_ns holds the code of its own firings, after a settled calibration."""
    times = _firings(firings)
    rows = windows(trace, since_ns, until_ns)
    problems = []
    if len(rows) < least:
        problems.append(f"{len(rows)} windows after {since_ns:.0f} ns, expected at least {least}")
    end = calibration_end(trace, since_ns)
    for opened, closed, code, tcnt in rows:
        if end is None or opened < end + SETTLE_CYCLES * CLOCK_NS:
            problems.append(f"done at {closed:.0f} ns without a settled calibration before its window")
            continue
        expected = min(CODE_FULL, firings_in(times, opened, closed))
        if code != expected:
            problems.append(f"code {code} at {closed:.0f} ns, {expected} firings in the window")
        if trace.value_at("done", closed + CLOCK_NS):
            problems.append(f"done at {closed:.0f} ns is longer than one cycle")
    return problems


def check_back_to_back(trace, firings, since_ns):
    """With start held high the windows follow each other and lose no firing."""
    times = _firings(firings)
    rows = windows(trace, since_ns)
    if len(rows) < 2:
        return [f"{len(rows)} windows, need at least 2"]
    problems = []
    for (_, closed, _, _), (opened, _, _, _) in zip(rows, rows[1:]):
        if opened != closed:
            problems.append(f"gap from {closed:.0f} to {opened:.0f} ns between windows")
    total = sum(row[2] for row in rows)
    expected = firings_in(times, rows[0][0], rows[-1][1])
    if total != expected:
        problems.append(f"codes sum to {total}, {expected} firings in the windows")
    return problems


def check_saturation(trace, firings, since_ns):
    """Windows with more than 255 firings read 255."""
    times = _firings(firings)
    rows = windows(trace, since_ns)
    if not rows:
        return ["no window"]
    problems = []
    for opened, closed, code, _ in rows:
        count = firings_in(times, opened, closed)
        if count <= CODE_FULL:
            problems.append(f"only {count} firings in the window at {closed:.0f} ns, too few to saturate")
        if code != CODE_FULL:
            problems.append(f"code {code} at {closed:.0f} ns with {count} firings")
    return problems


def _expected_busy(trace, since_ns, stop_ns, start_held):
    end = calibration_end(trace, since_ns)
    wake = _after(trace.rising("ana_en"), since_ns - CLOCK_NS)
    if not wake or end is None:
        return None
    settled = end + SETTLE_CYCLES * CLOCK_NS
    spans = [(wake[0], settled)]
    if start_held:
        spans.append((settled + CLOCK_NS, stop_ns))
    else:
        spans += [(row[0], row[1]) for row in windows(trace, since_ns, stop_ns)]
    return wake[0], spans


def check_busy(trace, since_ns, stop_ns=None, start_held=False):
    """busy is high in WAKE, CAL, SETTLE and the windows, and low in READY."""
    stop = trace.end_ns if stop_ns is None else stop_ns
    expected = _expected_busy(trace, since_ns, stop, start_held)
    if expected is None:
        return ["no calibration to judge busy against"]
    begin, spans = expected
    if trace.value_at("busy", begin - CLOCK_NS):
        return [f"busy high before WAKE at {begin:.0f} ns"]
    points = {begin} | {time for time, _ in trace.changes["busy"] if begin <= time < stop}
    points |= {time for span in spans for time in span if begin <= time < stop}
    problems = []
    for time in sorted(points):
        want = int(any(opened <= time < closed for opened, closed in spans))
        have = trace.value_at("busy", time)
        if have != want:
            problems.append(f"busy {have} at {time:.0f} ns, expected {want}")
    return problems[:5]


def check_off(trace, begin_ns, end_ns, reset=False):
    """Every output is idle from begin_ns to end_ns, and cleared too while in reset."""
    names = ["ana_en", "cal", "column_enable", "done", "busy"]
    if reset:
        names += ["cal_error", "code", "tcnt"]
    problems = []
    for name in names:
        moves = [time for time, _ in trace.changes[name] if begin_ns < time <= end_ns]
        if trace.value_at(name, begin_ns) or moves:
            problems.append(f"{name} not held at 0 from {begin_ns:.0f} to {end_ns:.0f} ns")
    return problems
