# aru column ifcounter

aru column ifcounter is an 8-bit integrate-and-fire current-to-digital converter for one bitline of an analog in-memory-compute array, on IHP SG13G2 with 1.2 V sg13_lv MOS. The column current discharges a 0.8 pF cap_cmim node from Vr (0.92 V). A continuous-time comparator fires when the node crosses Vref (0.42 V), and a one-shot resets the node to Vr through a PMOS switch. The firing period is

    T(i) = (Vr - Vref) C / i + t_dead

which is the self-resetting spiking pixel of Bermak, "VLSI Implementation of a Neuromorphic Spiking Pixel and Investigation of Various Focal-Plane Excitation Schemes", Section II.A. The controller counts firings over a window T_cnt. At start-up a mirrored full-scale current I_cal replaces the column current, and the controller counts 100 MHz clock cycles over 255 firings and keeps that count as T_cnt, so a later input reads code = floor(255 T(I_cal) / T(i)), saturated at 255. The datasheet, doc/datasheet.md, is the guide to using the IP.

## Block diagram

    bench bitline         ifc_channel (cells/, hand-written SPICE)                           ifc_ctrl (rtl/, SystemVerilog)
    500 fF + cells   bl  +-------------+ vint +-----------------------------------+  fire  +----------------------+
    ----------------o----| ifc_input   |------| ifc_core                          |------->| toggle, 2-FF sync    |
                    |    | cascode     |      | ifc_integrator -> ifc_comparator  |        | cycle counter, 15 b  |
                    |    | 5T OTA      |      |   ^ reset           |             |        | fire counter, 8 b    |
                    |    | keeper      |      |   +--- ifc_oneshot <+             |        | T_cnt register       |
                    |    +-------------+      +-----------------------------------+        +----------------------+
                    +--- ifc_ical (I_cal onto bl while cal is high)                     ana_en, cal  |  column_enable
    ibias ---> ifc_ical diode amplifier ---> vbn ---> ifc_bias ---> OTA, comparator, one-shot, keeper

| Block | File | Contents |
|---|---|---|
| ifc_input | cells/ifc_input.spice | Self-cascoded NMOS cascode in weak inversion (40u/1u in four fingers over 10u/4u) with a gain of 130 or more, composite PMOS-input five-transistor OTA on its gate whose bitline input leaves the block on its own pin (bl_sense), 6.3 pF compensation, keeper pair at about 11 nA (design value), gate pre-bias while ana_en is low |
| ifc_core | cells/ifc_core.spice | ifc_integrator (0.73 pF cap_cmim, 23u/0.18u PMOS reset switch from vr with its body on vdd, vr decoupling), ifc_comparator (PMOS-input five-transistor preamp at 25 uA and an inverter with a 4 uA current-source load on its own decoupled bias), ifc_oneshot (set-dominant latch, current-starved delay of about 2.7 ns at slow on its own bias, reset and fire buffers) |
| ifc_ical | cells/ifc_ical.spice | Long-channel NMOS mirror of 4 diode and 4 output units with end dummies, each unit 4u/100u as ten 4u/10u segments on one gate, an amplifier that holds the diode's drain at the output's drain voltage, cal switch, and a steering switch into a follower node held near vbl while cal is low, and the amplifier's input on its own pin (sense), which the channel joins to nref |
| ifc_bias | cells/ifc_bias.spice | One 4.6u/30u unit on vbn (1 uA, the only gate that the block puts on vbn) with its cascode into a PMOS diode, PMOS units (10u/2u) for the OTA tail (1 uA) and the comparator tail (25 uA), and a local NMOS diode (two 2u/10u segments, fed by a copy of the PMOS diode) for the sinks of the comparator's inverter load (i_inv, 1 uA), the one-shot's delay (i_dly, 1 uA) and the keeper reference (100 nA, five segments in series). ana_en switches the output branches and never vbn |
| ifc_channel | cells/ifc_channel.spice | The blocks above, with 1.4 pF decoupling on vref and, behind about 1 kOhm, on vbl, and the wire capacitance of the drawn top on every net between blocks |
| ifc_ctrl | rtl/ifc_ctrl.sv | Controller, and sim/cosim/ifc_ctrl_cosim.v, its wrapper for ngspice's d_cosim |

## Ports of ifc_channel

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Analog supply and ground |
| bl | inout | 0.25 V | Bitline, held at vbl |
| ibias | input | 1 uA into the pin | Reference current, defines full scale |
| vbl, vref, vr | input | 0.25, 0.42, 0.92 V | References, decoupled inside the channel |
| ana_en | input | digital | Powers the bias branches and releases the integrator |
| cal | input | digital | Switches I_cal onto bl |
| fire | output | digital, about 2.5 ns pulse | One pulse for each firing |

## Controller

ifc_ctrl runs on the 100 MHz clock. Each firing toggles a flip-flop clocked by fire, and a synchroniser with an edge detector turns the toggle into one clock-cycle pulse.

| State | ana_en | cal | column_enable | busy | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | en is high |
| WAKE | 1 | 1 | 0 | 1 | the 16th firing, or ERROR when no firing comes within 2,000 cycles (20 us) of enable or of the last firing |
| CAL | 1 | 1 | 0 | 1 | 255 more firings, then SETTLE if T_cnt is within 8,500 to 13,000 cycles, else ERROR |
| SETTLE | 1 | 0 | 1 | 1 | 200 cycles (2 us) after column_enable rose, for the array's column current to settle |
| READY | 1 | 0 | 1 | 0 | start is high |
| CONVERT | 1 | 0 | 1 | 1 | the window of T_cnt cycles ends: code is valid and done is high for one cycle. With start still high the next window begins at once |
| ERROR | 0 | 0 | 0 | 0 | en is low. cal_error is high meanwhile |

The array must keep its column current off while column_enable is low. busy is high while a calibration or a conversion is in progress. The first 16 firings after enable are not counted, because the bitline is still recovering from the I_cal step (see startup below).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | input | 1 | 100 MHz clock, asynchronous reset with synchronous release |
| en, start | input | 1 | Calibrate and run, request conversions (held high for back-to-back windows) |
| fire | input | 1 | From the channel, asynchronous |
| ana_en, cal | output | 1 | To the channel |
| column_enable | output | 1 | The array may drive the column current |
| code, done, busy, cal_error | output | 8, 1, 1, 1 | Result, its strobe, status |
| tcnt | output | 15 | Calibrated window |

## Results

Every figure below comes from `signoff run` on the configurations in signoff/, run by .ci/run on a clean clone with an empty HOME (at revision 69fe2aa on 2026-12-25, 30 minutes and 220 CPU-minutes on 8 cores). Every analog block is drawn, so every transistor figure rests on the extracted layouts of ifc_input, ifc_core, ifc_ical and ifc_bias (capacitance only), joined by cells/ifc_channel.spice with the wire capacitance of the drawn top. Every row of the specification is met. Of the project's own rows, cal_window_powerup (the calibration window with en 1 us after a supply ramp) is not met and stands in signoff/pending, which is why `signoff run` ends in SIGNOFF OPEN for ifcounter; it ends in SIGNOFF PASS for the five block configurations, and the five planted faults are caught. The datasheet (doc/datasheet.md) holds the same figures with the curves.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| INL, best-fit from code transitions, 2% to 95% full scale; model estimate, below the extracted channel at typ and slow | at most 1.5 LSB | 0.39 LSB | 0.46 LSB | 0.47 LSB | model |
| INL stretch; model estimate, below the extracted channel at typ and slow | at most 0.75 LSB | 0.39 LSB | 0.46 LSB | 0.47 LSB | model |
| Model period at 50% full scale against the transistors | within 1% | -0.22% | -0.18% | -0.24% | model and extracted |
| First code of a 1 uA input after calibration | 252 to 255 | 255 | 255 | 255 | model with the controller's RTL |
| First conversion ends, from enable | at most 300 us | 225.5 us | 245.4 us | 206.9 us | model with the controller's RTL |
| Firing period at 50% full scale | 720 to 880 ns at typ, 640 to 960 ns | 845.7 ns | 919.7 ns | 774.4 ns | extracted |
| Firing period at 50% full scale, whole channel drawn | 720 to 880 ns at typ, 640 to 960 ns | 845.4 ns | 919.3 ns | 774.0 ns | extracted channel |
| Dead time, comparator delay plus reset, at full scale | at most 8 ns | 5.93 ns | 7.37 ns | 5.55 ns | extracted |
| Dead time stretch | at most 5 ns at slow | | 7.37 ns, missed | | extracted |
| First firing after enable, with ifc_ctrl in d_cosim | at most 20 us | 0.77 us | 0.74 us | 0.78 us | extracted, and logic |
| Residual gain error from the I_cal mirror, 3 sigma of 30 samples | within 1% | -0.47% to +0.35% | | | extracted |
| Bitline deviation, 2% to 100% full scale | at most 5 mV | 3.80 mV | 4.42 mV | 3.51 mV | extracted |
| Loop phase margin, 2% to 100% full scale | at least 55 degrees | 61.0 | 63.0 | 58.6 | extracted |
| Net integrating-node leakage at zero input | at most 1 nA at fast | | | 0.30 nA (0.47 nA at 1.08 V) | extracted |
| Analog power at full scale | at most 90 uW at typ | 41.6 uW | | | extracted |
| Controller bench failures, and unknown outputs after reset | 0 | 0 of 17, 0 | | | RTL in Verilator and Icarus |
| Setup and hold slack of the routed controller, slow and fast Liberty, 5% derate | at least 0 | 3.71 ns, 0.13 ns | | | routed layout |
| Violations after routing | 0 | 0 | | | routed layout |
| Cascode own gain (project row) | at least 100 | 165 | 131 | 177 | extracted |
| Bitline loop DC gain (project row) | at least 40 dB | 45.6 dB | 45.4 dB | 42.3 dB | extracted |
| Calibration window error from start-up (project row) | within 0.02% | +0.018% | +0.004% | +0.005% | extracted, and logic |
| I_cal diode amplifier phase margin (project row) | at least 45 degrees | 54.8 | 58.2 | 57.0 | extracted |
| Runs that complete and fire once a period, 2% to 100% full scale (project rows) | every run | 11 of 11 | 11 of 11 | 11 of 11 | extracted |
| Window 2 us after a column-current step of 5% to 95% and back, worst direction (project row) | at most 0.1 LSB | 0.023 LSB | 0.021 LSB | 0.037 LSB | extracted |
| Calibration window with en 1 us after a supply ramp, on I_cal alone (project row) | within 0.05% | +1.18%, not met | -0.43%, not met | +0.39%, not met | extracted |
| Calibration window with en 500 us after a supply ramp, on I_cal alone (project row) | within 0.05% | +0.0004% | +0.0005% | +0.0010% | extracted |
| First firing from a supply ramp (project row) | at most 20 us | 4.95 us | 6.55 us | 4.38 us | extracted |
| Leakage, worst of 30 mismatch samples (project row) | at most 1 nA at fast | | | 0.39 nA | extracted input stage and bias, schematic integrator |
| Leakage at 1.08 V, worst of 30 mismatch samples (project row) | at most 1 nA at fast | | | 0.52 nA | extracted input stage and bias, schematic integrator |

The startup bench reads the calibration window against the last ten periods of a 40 us run, which are not yet settled. Against 255 periods settled over 260 us, the whole channel from a supply ramp with en 500 us after it reads +0.030%, +0.026% and +0.008% (`make powerup-long`, in doc/recorded_runs.md), over that row's 0.02% at typ and slow; signoff/pending lists it. With en 1 us after the ramp the whole channel reads +0.41%, -5.57% and +0.47%, so the datasheet asks for en at least 500 us after the supply and ibias are up.

The drawn blocks pass their own configurations in the same run, each with KLayout's DRC deck, LVS by Magic and netgen, its LEF abstract and one row on the block alone (extracted).

| Configuration | Row | typ | slow | fast |
|---|---|---|---|---|
| ifc_core | Dead time of the core alone (core_deadtime), at most 8 ns | 5.69 ns | 7.11 ns | 5.31 ns |
| ifc_core | The same over 30 mismatch samples, each at most 8 ns | | 6.85 to 7.51 ns | |
| ifc_input | Cascode own gain of the stage alone (input_stage), at least 100 | 165 | 131 | 177 |
| ifc_ical | Mirror error of I_cal (ical_mirror), within 0.1% | +0.018% | +0.003% | +0.016% |
| ifc_bias | Worst bias branch against its design current (bias_branches), within 4% | +1.23% | -2.08% | +1.78% |
| ifc_bias | Drawn area, at most 5,000 um2 | 4,619.6 um2 | | |
| ifc_channel | Firing period at 50% of full scale, whole channel extracted (channel) | 845.4 ns | 919.3 ns | 774.0 ns |

The leak_mc bench includes ifc_integrator as a schematic, because it is a part of ifc_core and the extracted core has no separate integrator. The runs too long for CI (300 mismatch samples, the crossings of the specification's ranges, the calibration past CAL, the calibration from a supply ramp through CAL and the bitline's step response) are in doc/recorded_runs.md, with the revision of the circuits that each one was made on.

![Channel at half of full scale, typical corner](doc/plots/channel_typ.png)

The plot was drawn by `python -m ifcounter.plot channel` (the plotting step of `make channel`) from the channel bench at typ of that same CI run, with every block extracted, so its period is the table's 845.7 ns. After enable the bitline dips by about 100 mV under the column-current step and recovers in about 5 us, because the regulation loop is kept slow for its phase margin at 2% of full scale.

## Running it

The project needs the tools of a chip machine on its PATH (ngspice 45, Verilator, Yosys, OpenROAD, Magic, netgen, KLayout) with the IHP kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

Run the main job, the whole channel at half of full scale at the typical corner, which prints the period and writes doc/plots/channel_typ.png:

    make channel

Pass the tests. This sets up a Python environment from requirements.txt, builds the controller for d_cosim, runs pytest, checks that the wire capacitances in cells/ifc_channel.spice still match the drawn top, checks the latch-up rule LU.b on every part of each drawn block (`make latchup-check`), runs `signoff run` on every configuration in signoff/ side by side, and prints signoff/pending. -O keeps the output of each step together:

    make -j $(nproc) -O test

One bench at one corner while you work: `make bench BENCH=deadtime CORNER=slow`. `make logic` runs the controller's bench, `make flow` takes the controller through the OpenROAD flow into build/flow, and `make datasheet-plots` draws the datasheet's curves from the last `signoff run` and the bitline step record.

## Benches

Each transistor bench is a plain ngspice deck in benches/, with its figures computed from the waveforms by a module of ifcounter/measure/ that signoff runs after the deck. The model, logic and flow benches are commands that run their own simulations or tools in the run folder. The channel decks include benches/lib/harness.inc, which drives vbl and vref through 2 kOhm, vr through 200 Ohm, ana_en and cal through 100 Ohm with 0.2 ns edges, and ibias from a current source with 1 GOhm and 0.5 pF beside it, and loads fire with 5 fF. The decks with the controller (benches/lib/controller.inc) clock it from a digital oscillator, because the clock reaches only its RTL in d_cosim.

| Bench | What it runs | Figures |
|---|---|---|
| channel | Channel at 50% of full scale for 14 us | period_half_ns (mean of the periods from the first one after which every period lies within 0.02% of the last), period_spread_ns, settled_us |
| deadtime | Channel at full and half scale, and a spare core on a slow ramp for the comparator's static trip | dead_ns (comparator delay from the static trip plus reset, at full scale), dead_law_ns = 2 T(I_fs) - T(I_fs/2), comp_delay_ns, reset_ns, trip_mv, node error at the end of the reset at both currents |
| power | Channel at full scale, power delivered by every source over whole periods | power_uw, vr_load_ua and vbl_sink_ua (the DC loads of the references) |
| startup | Channel with ifc_ctrl in d_cosim from the OFF state, en at 1 us, for 40 us so that the I_cal loop has settled by the last ten periods | first_fire_us, cal_period_spread_pct (first four counted periods), cal_window_error_pct (error of the counted periods within the run against the mean of the last ten) |
| bitline | ifc_input static sweep at vint = vref, mid and vr, and the free-running channel at 2%, 50% and 100% | bl_dev_mv, bl_static_mv, bl_ripple_mv, cascode gain |
| loop | ifc_input with the loop opened between its bl and bl_sense pins, a voltage and a current injected in turn and combined by Middlebrook's rule, 2% to 100% of full scale | pm_deg, unity-gain frequency, DC loop gain |
| leak | Channel at zero input, vint held on six settled levels from vref + 30 mV to vr | leak_na |
| ical | ifc_ical and ifc_input with its keeper, vint held at mid swing, 30 seeded samples | gain_error_pct |
| ical_loop | ifc_ical with its loop opened between its nref and sense pins, cal high and low, real loads on vbn and nref | pm_deg, gm_db, ugf_khz, dc_gain_db |
| core_deadtime | ifc_core alone from bench sources, first with its own node forced along a slow ramp of 80 mV around vref for the static trip, then at full scale, in the configuration of the drawn core | dead_ns, comp_delay_ns, reset_ns, trip_mv, period_ns, reset_error_mv |
| ical_mirror | ifc_ical alone with bl held at vbl and cal high, in the configuration of the drawn mirror | error_pct (I_cal against the current into ibias) |
| input_stage | ifc_input alone from bench sources, vint held at vref, mid swing and vr, at 2%, 50% and 100% of full scale, in the configuration of the drawn input stage | cascode_gain |
| bias_branches | ifc_bias alone on the vbn of the I_cal mirror's schematic, each output held at its level in the channel, in the configuration of the drawn bias block | error_pct (worst branch against its design current) and each branch's error |
| sweep | Channel at 2%, 5%, 10%, 20%, 35%, 50%, 65%, 80%, 90%, 95% and 100% of full scale, one run for each fraction (row parameter frac), for 10 us plus five slow-corner periods | completed, pulse_faults (firings whose window holds other than one fire pulse, and resets shorter than 1.5 ns), period_ns (settled as in the channel bench), reset_ns |
| powerup | Channel from a supply ramp of 1 us with every node at 0 V, enabled and calibrating from 2 us | first_fire_us, early_fires, vbn_mv |
| ical_powerup | ifc_ical and ifc_bias from a supply ramp of 1 us with every node at 0 V, the bitline held at vbl, ana_en and cal from 2 us, for 300 us (benches/lib/ical_powerup.inc). The 271 firings after enable are placed on its I_cal by the channel's firing law, with the channel's period, dead time and first firing of each corner | cal_window_error_pct (window from the 16th to the 271st firing against the same window on the settled I_cal of the last 20 us), ical_at_wake_pct |
| ical_powerup_wait | The same with ana_en and cal raised 500 us after the ramp, the wait that the datasheet asks for | the same |
| step | Channel settled at 5% of full scale with the column current stepped to 95% at 20 us, and from 95% to 5% at 10 us (row parameter direction), 1 ns edges | code_error_lsb (count of a window that opens 2 us after the step against the settled firing train of the new current, in firings), and the worst window that opens within those 2 us |
| leak_mc | ifc_input with its keeper, ifc_integrator and the bias, vint swept from vref + 30 mV to vr, 30 seeded samples at fast | leak_na |
| model | Command (ifcounter/model/bench.py): block runs of ifc_core, ifc_input, ifc_ical and the channel, the fitted linearity model, and the first conversion on the Verilator build of ifc_ctrl, see doc/model.md | inl_lsb, period_error_pct, first_code, first_done_us, first_fire_us and every fitted parameter |
| logic | Command (ifcounter/logic/bench.py): self-checking Verilator bench of ifc_ctrl driven by the model's firing law, and an Icarus reset test, see doc/controller_bench.md | failures, unknown_outputs |
| flow | Command (flow/bench.sh): ifc_ctrl through the stock OpenROAD flow, then OpenSTA at the slow and the fast Liberty with 5% derate, see doc/controller_flow.md | setup_slack_ns, hold_slack_ns, violations |

## Layout

Every analog block is drawn by a Magic Tcl script in layout/ that places the PDK's device generators and draws its own wires, with the drawing helpers of layout/draw.tcl. `make layout` writes each block's GDS and LEF abstract into build/layout and fails on any error of Magic's own DRC. layout/ifc_channel.tcl then reads the four blocks' GDS as they are, places them with the decoupling capacitors and draws the straps between them, with no router. Each drawn block and the channel have their own configuration of kind analog (signoff/ifc_core.toml, signoff/ifc_ical.toml, signoff/ifc_input.toml, signoff/ifc_bias.toml, signoff/ifc_channel.toml), which runs the KLayout DRC deck of the PDK, LVS by Magic and netgen, the LEF check and one row on that block alone. The kit's deck flags an N+ diffusion under rule LU.b (at most 20 um from any part of it to a substrate tie) only when no part of it lies within reach of a tie, so `make latchup-check` runs layout/latchup_check.py, which takes the rule on every part of the N+ diffusion of each block and the channel; in the CI run named under Results it finds the worst part 14.2 um from a tie on the drawn layouts, in the bias block, and the signoff/pending row lu_b_each_part holds this check open as one that signoff does not make. A long NMOS of the small-device rows gets a tie along its top beside the tap at its left (layout/draw.tcl). The channel's LVS takes cells/ifc_channel.spice without its wire capacitances (build/cells/ifc_channel.spice, written by `make layout`). In signoff/ifcounter.toml the four blocks have their layout key, so every channel bench simulates their extracted netlists, and cells/ifc_channel.spice adds the capacitance of the top's straps from an extraction of the drawn channel.

| Block | Size | Placement |
|---|---|---|
| ifc_core | 72.1 um x 62.2 um | Comparator input pair and mirror common-centroid, reset switch at the end of the vdd well beside the integrating capacitor, one-shot as a ring around its latch |
| ifc_ical | 189.1 um x 219.9 um | Diode and output units in two rows D O O D and O D D O with a dummy unit at each row end and a substrate tie up every gap between units, the zero capacitor as four plates |
| ifc_input | 68.8 um x 66.2 um | Input pair common-centroid, keeper return, its copy and the replica feed interleaved, keeper sink and diode alternating, pre-bias replica beside the cascode, compensation capacitor over the devices |
| ifc_bias | 59.5 um x 77.6 um | The one unit on vbn with its cascode, the PMOS diode and its copy as two strings of three segments in the middle of the lower row, the local NMOS diode with the sinks and the keeper's segments interleaved about it |
| ifc_channel | 366.2 um x 272.7 um | The mirror at the left, the bias block beside it with vbn level with the mirror's, the input stage above it and the core mirrored to face the input stage, trunks of Metal4 and tracks of Metal3 between them |

![Layout of the channel](doc/plots/ifc_channel_layout.png)

![Layout of ifc_core](doc/plots/ifc_core_layout.png)

![Layout of ifc_ical](doc/plots/ifc_ical_layout.png)

![Layout of ifc_input](doc/plots/ifc_input_layout.png)

![Layout of ifc_bias](doc/plots/ifc_bias_layout.png)

## Recorded runs

Runs that are too long for CI are make targets, and their results are kept in doc/recorded_runs.md with the command and revision that made them.

| Target | What it runs |
|---|---|
| `make startup-long` | Channel with ifc_ctrl past the end of CAL at slow and fast, tcnt against 255 settled periods of I_cal |
| `make powerup-long` | Channel from a supply ramp through CAL at typ, slow and fast, with en 1 us and 500 us after the ramp, the window from the 16th to the 271st firing against 255 settled periods |
| `make ical-samples` | ical bench with 300 samples at typ and 30 at slow and at fast |
| `make crossings` | Shortest bench of each block at fast and hot at 1.08 V, and with the passives' corners against the transistors' |
| `make bitline-step` | Channel with the column current stepped from 0 to 50% and from 50% to 100% of full scale at typ, slow and fast |

The design review's cases and what covers each are in doc/design_review.rst, and the failures met while building are in doc/design_failures.md.
