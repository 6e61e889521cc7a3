# Linearity model

The linearity model estimates what the transistors cannot show within CI: the whole transfer curve of the converter after calibration, and the timeline of the first conversion from enable. It is the Python package `ifcounter.model`, and the model bench fits it at each corner from block simulations of the same netlists that signoff judges.

## Firing law

A firing starts when the reset of the previous one ends. The node is released at

    v_rel(i) = Vr - e_0 - R_e i

and the column current, less the node's net leakage I_leak(v), discharges it down to the comparator's static trip v_trip = Vref + offset. The comparator then takes a delay that depends on the slope s of the node, and the one-shot holds the node in reset for t_reset:

    T(i) = integral from v_trip to v_rel(i) of C dv / (i - I_leak(v)) + t_d(s) + t_reset
    t_d(s) = d_0 + d_1 / sqrt(s) + d_2 / s,    s = (i - I_leak(v_trip)) / C

C is the whole node, ifc_core plus the drain side of ifc_input. The charge per firing is C (v_rel - v_trip). e_0 holds the reset switch's charge injection as it opens and the vr network's error, which together leave the node 21.0, 17.0 and 26.6 mV above Vr at typ, slow and fast (model bench in the CI run at revision aaa148a, on the extracted ifc_core). R_e holds the part that moves with the column current, which flows through the switch and the vr source during the reset, and the current dependence of the input stage's charge.

Each firing time also carries two noise terms. kT/C noise is added to the release level at every reset. Comparator jitter is the input-referred noise of the comparator divided by the slope. Both add to the period, so they accumulate over a window like a random walk. With the figures fitted at fast, a hand calculation puts their effect on the code at about 0.008 LSB.

| Parameter | Field | Fitted from |
|---|---|---|
| Node capacitance | `capacitance` | ifc_core under a sink on vint at 100%, 50% and 20% of full scale, plus the charge that ifc_input gives up under the node's sawtooth |
| Trip offset | `trip_offset` | ifc_core on a 10 mV/us ramp |
| Release error and its current term | `reset_error`, `reset_resistance` | The charge per firing at 100%, 50% and 20% (core) and 100% to 2% (input stage) |
| Comparator delay law | `delay_fixed`, `delay_root`, `delay_lag` | ifc_core at 100% to 2% of full scale, fitted with each point weighted by its slope |
| Reset width | `reset_width` | The same runs, from the reset gate |
| Net node leakage | `leak` | The channel at zero input with vint held on four settled levels |
| kT/C noise | `reset_noise` | C and the corner's temperature |
| Comparator noise | `comparator_noise` | `.noise` at the static trip, an estimate |

`Parameters.nominal()` holds the design values (0.8 pF, 0.92 V to 0.42 V, 6 ns of dead time, no noise) for use without a fit. `firing_times(parameters, current, start, stop, seed)` returns the firing times in seconds of a node released at `start`, and `firing_times_stepped` does the same for a current that steps during the run.

## Calibration and INL

T_cnt is 255 model periods at the corner's own I_cal, rounded to whole 10 ns cycles. The code of a window is the number of firings inside it, saturated at 255. Averaged over the window's start phase, the code of a steady train is exactly T_cnt / T(i) below saturation, so transition k is the current at which T(i) equals T_cnt / (k - 0.5). The INL is the largest distance of a transition from the least-squares line through the transitions between 2% and 95% of full scale, in LSB. A dead time of 8 ns alone at 0.4 pC gives 0.72 LSB.

The timing of one window against the clock is not modelled, because it averages out over the start phase. Noise is left out of the transfer curve for the same reason.

## Model bench

The bench `model` in the sign-off configuration runs these simulations in its run folder, one after the other:

| Run | Circuit | Gives |
|---|---|---|
| ical | ifc_ical with ifc_input and its keeper, node at mid swing | I_cal |
| trip | ifc_core on a slow ramp | v_trip |
| leak | Channel at zero input, vint held at Vref + 30, 180 and 330 mV and at Vr | I_leak(v) |
| core | ifc_core alone with vref through 2 kOhm and vr through 200 Ohm, sink on vint at 100%, 50% and 20%, and at 20%, 10%, 5% and 2% with a fast pull above Vref + 20 mV | charge, delay law, reset width |
| input | ifc_input carrying 100% to 2% of full scale, vint forced through the node's sawtooth | the input stage's charge per firing |
| noise | ifc_core with the node held at the trip and the one-shot's delay starved | comparator noise |
| channel | Channel at 50% of full scale for 9 us and five periods | the period that the model is compared with, once every later period lies within 0.02% of the last |
| startup | Channel with ifc_ctrl in d_cosim, en at 1 us, to 3.2 us | the first firings after enable |

The fast pull takes the node quickly to 20 mV above Vref and has faded 10 mV lower, so the slow runs spend their time only where the comparator decides. At 20% of full scale the pulled and the plain run give delays 6 ps apart at typ, 15 ps at fast and 50 ps at slow (model bench in the CI run at revision aaa148a, extracted ifc_core), which is at most 0.003% of the period there.

The first conversion is then played on the Verilator harness of ifc_ctrl. The firings of the start-up run come first, and the model continues from the last of them at I_cal. A first pass finds where column_enable rises, and a second pass steps the input to 1 uA there and runs to the first done.

The bench writes these tables into its run folder:

| File | Columns |
|---|---|
| transfer.csv | input current in uA, phase-averaged code |
| transitions.csv | k, transition current in uA, distance from the line in LSB (empty outside 2% to 95%) |
| period.csv | input current in uA, model period in ns, at 1% to 120% of full scale |
| timeline.csv | time from enable in us, event |

Run it at one corner with

    make bench BENCH=model CORNER=typ

## Planted fault

The fault `ical_unit_drain_stub` draws the drain stub of one output unit of the I_cal mirror down onto the first inner diffusion of its stack, in the layout and the schematic alike. That unit is then 4u/90u. In the fault run of the CI run at revision aaa148a (model bench, extracted ifc_ical with the patch), I_cal rose to 1.027 uA at every corner, a 1 uA input read 249, 248 and 248 at typ, slow and fast, and T_cnt stayed inside its window (10,483, 11,411 and 9,597 cycles). The row first_code catches it.
