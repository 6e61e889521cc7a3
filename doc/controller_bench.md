# Controller bench

The controller ifc_ctrl is verified as RTL in two simulators. A Verilator harness drives it with firing trains from the linearity model's nominal firing law and writes every output change to a trace, which Python checks against the firings that were fed in. An Icarus testbench checks that no output is unknown after reset. You run both with `make logic`, which calls `signoff sim signoff/ifcounter.toml logic`. The bench builds its own Verilator copy of rtl/ifc_ctrl.sv in its run folder, so a patched RTL is always the one simulated.

## Harness

sim/verilator/ifc_ctrl_tb.cpp takes a stimulus file, a trace file and an end time in ns. It drives clk at 100 MHz itself, with the first rising edge at 5 ns, and evaluates the model at every clock edge and at every stimulus time. Every input is low at 0 ns until the stimulus sets it. A stimulus change that falls on a clock edge is applied after that edge. The harness exits non-zero on a malformed line or a time that goes back.

| File | Line | Content |
|---|---|---|
| Stimulus | `time_ns signal level` | rst_n, en, start or fire, level 0 or 1, times ascending, fractions of a ns allowed |
| Trace | `time_ns signal value` | ana_en, cal, column_enable, done, busy, cal_error, code, tcnt, with code and tcnt in decimal |

The trace starts with the value of every output at 0 ns, and each later line is a change. ifcounter/controller.py wraps the harness for Python:

| Function | Result |
|---|---|
| `build(folder)` | Verilates the RTL with the harness into folder (2 jobs) and returns the binary |
| `fire_stimulus(times_ns, width_ns=3.0)` | Fire pulses rising at the given times |
| `run(binary, stimulus, end_ns, folder)` | A `Trace`, after writing the stimulus and running the harness |
| `Trace.changes[name]` | List of (time_ns, value) |
| `Trace.value_at(name, time_ns)` | Value just after time_ns, a change at time_ns included |
| `Trace.done_codes()` | (time_ns, code) at every rising edge of done |

A missing, garbled or incomplete trace raises `ControllerError`.

## Timing that the checks assume

A firing is seen by the state machine on the third rising clock edge after fire rises, because the toggle passes two synchroniser flops and the edge detector. A window therefore covers the edges after the one on which it opened, up to and including the edge on which done rises, and holds the firings seen there. With start already high, the first window opens 201 cycles after column_enable rises, which is 200 cycles in SETTLE and one in READY. Back-to-back windows follow each other with no edge between them.

## Checks

Every check prints its name as it passes or fails, and logic.failures is the number that failed. The nominal I_cal period is 406 ns, from the model's nominal design values (`Parameters.nominal()`), not from a fit. After calibration the column current is set for 1.6 times that period, and the column firings are placed so that some are seen exactly on the last and first edges of a window.

| Check | Run | Passes when |
|---|---|---|
| wake_discard | Nominal | Exactly 16 firings are seen before CAL begins |
| cal_count | Nominal | Exactly 255 firings are seen in CAL and it ends on the last |
| cal_tcnt | Nominal | tcnt is within one cycle of the 255 periods after the 16th firing |
| settle_column_enable | Nominal | column_enable rises as cal falls and the first window opens 201 cycles later |
| back_to_back | Nominal, start held high | Windows are contiguous, every code equals the firings in its window, and the codes sum to the firings in all windows |
| busy | Nominal and start pulses | busy is high in WAKE, CAL, SETTLE and every window, and low in READY |
| saturation | Column at half the period | Every window with more than 255 firings reads 255 |
| cal_error_period_0.5, _1.0, _1.35 | I_cal period scaled | cal_error is high, low and high, and column_enable never rises with an error |
| wake_timeout | No firing, then a first firing 19.5 us after en | cal_error rises 2,001 cycles after WAKE began, and not when the firing came in time |
| wake_stall | Five firings, then none | cal_error rises 2,001 cycles after the last firing was seen |
| glitch_at_enable | A 0.5 ns fire pulse as en rises | Calibration still covers 255 periods and the codes are right |
| restart_en_cal, restart_en_convert, restart_rst_n_cal, restart_rst_n_convert | en or rst_n low for 2 us inside CAL or inside the second window | Outputs are idle while low (and cleared in reset), the new calibration is clean, and no stale code or done appears |

## Reset test

sim/icarus/ifc_ctrl_reset_tb.sv asserts rst_n with en, start and fire low, then toggles fire and raises en and start while in reset. It releases reset off the clock edge, asserts it again and releases it with en low. Every output bit is sampled at every falling clock edge and after every fire edge from 20 ns on. logic.unknown_outputs is the number of output bits that were ever x or z, and the logic_reset row requires 0.

## Planted fault

tests/faults/cal_one_firing_short.patch ends CAL on its 254th firing. The logic bench must then report failures, which the logic_bench row catches. You can try it on a scratch copy of the project with `patch -p1` and `make logic`.
