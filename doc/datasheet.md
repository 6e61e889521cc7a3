# aru column ifcounter datasheet

aru column ifcounter converts the current of one bitline of an analog in-memory-compute array into an 8-bit code. It is an integrate-and-fire converter on IHP SG13G2 with 1.2 V sg13_lv MOS. The column current discharges a 0.8 pF cap_cmim node from Vr towards Vref, a comparator fires when the node crosses Vref, and a one-shot resets the node to Vr. The controller counts the firings over a window T_cnt, which it learns at start-up from a mirrored full-scale current I_cal, so a full-scale input of 1 uA reads 255. The firing period is

    T(i) = (Vr - Vref) C / i + t_dead

and a conversion reads code = floor(255 T(I_cal) / T(i)), saturated at 255. Calibration removes the node capacitance, the swing and every charge that comes with each firing. What remains nonlinear is the dead time t_dead, the part of the comparator delay that changes with the input slope, and the node's leakage. The linearity model estimates the transfer curve from block simulations of those terms.

## Block diagram

    bitline               ifc_channel (analog)                                                ifc_ctrl (logic)
    500 fF + cells   bl  +-------------+ vint +-----------------------------------+  fire  +----------------------+
    ----------------o----| ifc_input   |------| ifc_core                          |------->| toggle, 2-FF sync    |
                    |    | cascode     |      | ifc_integrator -> ifc_comparator  |        | cycle counter, 15 b  |
                    |    | 5T OTA      |      |   ^ reset           |             |        | fire counter, 8 b    |
                    |    | keeper      |      |   +--- ifc_oneshot <+             |        | T_cnt register       |
                    |    +-------------+      +-----------------------------------+        +----------------------+
                    +--- ifc_ical (I_cal onto bl while cal is high)                     ana_en, cal  |  column_enable
    ibias ---> ifc_ical diode amplifier ---> vbn ---> ifc_bias ---> OTA, comparator, one-shot, keeper

ifc_input holds the bitline at vbl with a regulated cascode and passes the column current to the integrating node vint. ifc_core holds the integrator, the comparator and the one-shot. ifc_ical mirrors ibias onto the bitline while cal is high. ifc_bias derives every bias current from the mirror's gate line vbn. ifc_ctrl sequences the start-up and counts.

## Pins

### ifc_channel

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Analog supply and ground |
| bl | inout | 0.25 V | Bitline, held at vbl |
| ibias | input | 1 uA into the pin | Reference current, sets full scale and I_cal |
| vbl | input | 0.25 V | Bitline reference, decoupled inside the channel |
| vref | input | 0.42 V | Comparator reference, decoupled inside the channel |
| vr | input | 0.92 V | Reset level of the integrating node |
| ana_en | input | digital | Powers the bias branches and releases the integrator |
| cal | input | digital | Switches I_cal onto bl |
| fire | output | digital pulse as long as the reset | One pulse for each firing |

### ifc_ctrl

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock |
| rst_n | input | 1 | Asynchronous reset, released through the controller's own synchroniser |
| en | input | 1 | Calibrate, then stay ready to convert while high |
| start | input | 1 | Request a conversion, held high for back-to-back windows |
| fire | input | 1 | From the channel, asynchronous to clk |
| ana_en, cal | output | 1 | To the channel |
| column_enable | output | 1 | The array may drive the column current |
| code | output | 8 | Result of the last window, valid while done is high and until the next done |
| done | output | 1 | High for one cycle at the end of each window |
| busy | output | 1 | High in WAKE, CAL, SETTLE and during a window |
| cal_error | output | 1 | Calibration failed, held until en falls |
| tcnt | output | 15 | Calibrated window of this channel in clock cycles |

## Operating conditions

| Parameter | Condition | Value |
|---|---|---|
| Supply vdd | | 1.08 to 1.32 V |
| Temperature | | 0 to 85 C |
| Full-scale input | ibias | 1 uA |
| Input range | column current | 0 to 1 uA, saturating at code 255 |
| vbl, vref | source impedance at most 2 kOhm | 0.25 V, 0.42 V |
| vr | source impedance at most 200 Ohm, never above vdd | 0.92 V |
| ibias source | | 1 GOhm and 0.5 pF beside the pin |
| Bitline | | 500 fF |
| Clock | | 100 MHz |
| en after power-up | from the supply and ibias reaching their levels | at least 500 us |

The corners that every figure below is judged at are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs).

### Loads on the references

The references carry DC current, so their sources must be sized for the number of channels that share them. The currents below come from the power bench at typ and full scale, with every block extracted and joined with the drawn top's wiring, in the CI run named under Electrical characteristics (figures vr_load_ua and vbl_sink_ua).

| Pin | DC load of one channel | Full scale, typ |
|---|---|---|
| vr | Drawn, equal to the column current, because each firing takes C (Vr - Vtrip), about 0.4 pC, from vr | 1.007 uA |
| vbl | About 0.16 uA out of the channel at any input, which the vbl source must sink. It comes from the I_cal steering replica and the cascode gate's pre-bias replica | 0.155 uA |
| vref | None, vref drives only the comparator's gate | |
| ibias | 1 uA into the pin, which sets full scale and I_cal | |

A shift of vr between calibration and a conversion scales the charge per firing, and so the gain, by the shift over Vr - Vtrip (about 0.5 V). When N channels share vr behind a source impedance R, every channel draws I_cal during calibration, while in a later conversion the others may draw nothing. vr can then move by (N - 1) x 1 uA x R. A full-scale column stays within 0.5 LSB (0.2% of its gain) if R is at most 0.5 x 0.5 V / (255 x (N - 1) x 1 uA), which is about 980 Ohm / (N - 1). The channel's own reset needs at most 200 Ohm in any case.

| Channels sharing vr | Largest source impedance of vr |
|---|---|
| 1 to 5 | 200 Ohm |
| 8 | 140 Ohm |
| 16 | 65 Ohm |
| 64 | 15.5 Ohm |

The current into vbl does not change with the input or with cal, so N channels on one vbl source only lift it by N x 0.16 uA x R (0.31 mV per channel behind 2 kOhm). Calibration does not see that shift, because the I_cal mirror holds its diode's drain at vbl itself, but every bitline sits higher by the same amount.

Every channel needs its own ibias. Two channels on one ibias pin would split it by the mismatch of their common-gate devices (XMcg), about 3% at one sigma, and each would calibrate its full scale to its own share.

T_cnt belongs to the channel that was calibrated with it. Calibration removes the channel's own comparator offset, which is 8 to 11 mV at one sigma referred to the input, or 4 to 6 LSB at full scale (a hand estimate from the preamp's mirror). A channel that counts over another channel's T_cnt keeps that offset as a gain error. A bank of channels must calibrate each channel against its own T_cnt.

## Operation

After rst_n is released, raising en starts the controller. It first powers the channel and switches I_cal onto the bitline (WAKE). The first 16 firings are discarded, because the bitline and the I_cal loop are still recovering from the current step. The controller then counts 100 MHz cycles over the next 255 firings (CAL) and keeps the count as T_cnt. A count outside 8,500 to 13,000 cycles means a broken ibias, an open mirror leg or a column left on, and raises cal_error, which stays high until en falls. WAKE also raises cal_error if no firing comes within 2,000 cycles (20 us) of enable or of the last firing.

After CAL, cal falls and column_enable rises, and the controller waits 200 cycles (SETTLE) for the column current to settle. While start is high it then counts firings over windows of T_cnt cycles, back to back, and strobes done with the code at the end of each window. The array must keep its column current at zero while column_enable is low, and busy tells it when a calibration or a conversion is in progress.

| State | ana_en | cal | column_enable | busy | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | en is high |
| WAKE | 1 | 1 | 0 | 1 | the 16th firing, or ERROR after 2,000 cycles with no firing |
| CAL | 1 | 1 | 0 | 1 | 255 more firings, then SETTLE if T_cnt is within 8,500 to 13,000 cycles, else ERROR |
| SETTLE | 1 | 0 | 1 | 1 | 200 cycles |
| READY | 1 | 0 | 1 | 0 | start is high |
| CONVERT | 1 | 0 | 1 | 1 | T_cnt cycles, with done high for one cycle. With start still high the next window begins at once |
| ERROR | 0 | 0 | 0 | 0 | en is low |

### First conversion

The first conversion after enable is predicted by the model bench, in the CI run named under Electrical characteristics. A transistor run of the channel with ifc_ctrl in d_cosim gives the first firings after enable, the fitted model continues the firing train at the circuit's own I_cal, and the Verilator build of ifc_ctrl counts it through WAKE, CAL and SETTLE to the first done, with a 1 uA input from the moment column_enable rises.

| Event, from enable | typ | slow | fast |
|---|---|---|---|
| First firing (transistors) | 0.77 us | 0.74 us | 0.78 us |
| End of CAL, column_enable rises | 115.3 us | 125.5 us | 105.8 us |
| T_cnt | 10,818 cycles | 11,782 cycles | 9,914 cycles |
| First done (model with the logic) | 225.5 us | 245.4 us | 206.9 us |
| First code of a 1 uA input | 255 | 255 | 255 |

![First conversion after enable](plots/first_conversion.png)

### Power-up

Two parts of the channel settle after a supply ramp whatever en does, and en must wait for both. The I_cal loop runs from the supply and ibias alone and needs about 150 us: vbn rises slowly at first, I_cal then overshoots, and the charge that the loop's zero capacitor took meanwhile comes back over a few of its 16 us time constants. While en is low, the input stage's keeper current of about 11 nA pre-biases the cascode gate through its replica, and it charges the gate's 6.3 pF compensation capacitor up from 0 V, so the gate comes within 1 mV of its level 67, 245 and 332 us after the ramp at fast, typ and slow, and the bitline rises with it (a scratch copy of the powerup_long_wait deck with en held low, every block extracted, revision a094e03). If en rises before that, the bitline starts far below vbl, the I_cal step onto it kicks vbn, and the I_cal loop needs up to 150 us to recover. Raise en at least 500 us after the supply and ibias are up. The first calibration is then counted on a settled I_cal and a settled bitline. When en rises sooner, the first T_cnt is off by the error of I_cal over its window, and so is the gain of every conversion until the next calibration. Lowering en and raising it again calibrates anew, because the pre-bias and the I_cal loop stay settled while en is low.

The first table comes from the ical_powerup and ical_powerup_wait benches (ifc_ical and ifc_bias extracted, bitline held at vbl, from a 1 us supply ramp with every node at 0 V, the firings placed on I_cal by the channel's firing law), in the CI run named under Electrical characteristics. It gives the error of the window from the 16th to the 271st firing after enable against the same window on a settled I_cal. These benches hold the bitline at vbl, so they see the I_cal loop's own settling and not the bitline's.

| en after the supply ramp | typ | slow | fast |
|---|---|---|---|
| 1 us | +1.18% | -0.43% | +0.39% |
| 500 us | +0.0004% | +0.0005% | +0.0010% |

`make powerup-long` runs the whole channel, every block extracted, from the same ramp through CAL, and compares the window from the 16th to the 271st firing with 255 settled periods of the same run. The recorded runs give its figures; in short:

| en after the supply ramp | typ | slow | fast | Run |
|---|---|---|---|---|
| 1 us | +0.41% | -5.57% | +0.47% | revision a094e03 |
| 150 us | +0.097% | -0.93% | +0.008% | revision a094e03 |
| 500 us | +0.030% | +0.026% | +0.008% | revision a499bd2 |

### Windows after a column-current step

When the column current steps, the bitline first takes the difference from its own capacitance, and the regulation loop brings it back within a few microseconds. The firing train meanwhile runs ahead of or behind the settled train of the new current, so a window that opens soon after the step counts a fraction of a firing more or less. You should therefore open a window at least 2 us after the column current changes. SETTLE provides this after calibration. Between back-to-back windows the array must keep its current steady, or lower start and raise it again at least 2 us after the change.

The figures below come from the step bench of the CI run named under Electrical characteristics, on the extracted blocks. The channel settles at the first current, the column current then steps in 1 ns, and the error is the count of one window against the settled train of the new current, in LSB (one firing). A positive error means that the window counts more firings than the settled train. The row holds a window that opens 2 us after the step to 0.1 LSB.

| Step | Window opens | typ | slow | fast |
|---|---|---|---|---|
| 5% to 95% of full scale | at the step | -0.028 LSB | -0.028 LSB | -0.036 LSB |
| 5% to 95% of full scale | worst within the first 2 us | +0.128 LSB | +0.111 LSB | +0.173 LSB |
| 5% to 95% of full scale | 2 us after the step | +0.020 LSB | +0.020 LSB | +0.026 LSB |
| 95% to 5% of full scale | at the step | +0.048 LSB | +0.024 LSB | +0.038 LSB |
| 95% to 5% of full scale | worst within the first 2 us | -0.106 LSB | -0.095 LSB | -0.133 LSB |
| 95% to 5% of full scale | 2 us after the step | -0.023 LSB | -0.022 LSB | -0.037 LSB |

A window that opens exactly at the step reads close to the settled train, because the charge that the bitline lends at the step comes back within the window. The worst windows open 0.25 to 0.5 us after the step, when the loop returns that charge. From 2 us on the error keeps falling, to about 0.01 LSB at 2.5 to 3 us.

## Electrical characteristics

Every figure below comes from `signoff run` on the configurations in signoff/, run by .ci/run on a clean clone with an empty HOME (at revision 69fe2aa on 2026-12-25, 30 minutes on 8 cores). Every analog block is drawn, so every transistor figure rests on the extracted layouts of ifc_input, ifc_core, ifc_ical and ifc_bias (capacitance only), joined as in cells/ifc_channel.spice with the wire capacitance of the drawn top. The Source column says what the figure rests on:

- *model*: the linearity model, fitted at that corner on runs of the extracted blocks.
- *extracted*: transistor runs of the extracted blocks.
- *extracted channel*: the whole channel drawn and extracted as one layout.
- *RTL* and *routed*: the controller's RTL in Verilator and Icarus, and its routed layout in OpenSTA.

| Parameter | Condition | Limit | typ | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|---|
| INL | best-fit from code transitions, 2% to 95% of full scale, after calibration; model estimate, below the extracted channel at typ and slow | at most 1.5 LSB (stretch 0.75 LSB) | 0.39 LSB | 0.46 LSB | 0.47 LSB | model | model |
| Model against transistors | firing period at 50% of full scale | within 1% | -0.22% | -0.18% | -0.24% | model and extracted | model |
| First code | 1 uA input, first conversion after calibration | 252 to 255 | 255 | 255 | 255 | model with RTL | model |
| First conversion time | from enable to the first done | at most 300 us | 225.5 us | 245.4 us | 206.9 us | model with RTL | model |
| First firing | from enable | at most 20 us | 0.77 us | 0.74 us | 0.78 us | extracted with RTL | startup |
| Firing period | 50% of full scale | 720 to 880 ns at typ, 640 to 960 ns | 845.7 ns | 919.7 ns | 774.4 ns | extracted | channel |
| Firing period | 50% of full scale | 720 to 880 ns at typ, 640 to 960 ns | 845.4 ns | 919.3 ns | 774.0 ns | extracted channel | channel |
| Dead time | comparator delay plus reset, full scale | at most 8 ns (stretch 5 ns at slow) | 5.93 ns | 7.37 ns | 5.55 ns | extracted | deadtime |
| Residual gain error | I_cal mismatch, 3 sigma of 30 samples at typ | within 1% | -0.47% to +0.35% | | | extracted | ical |
| Bitline deviation | from its 50% value, 2% to 100% of full scale | at most 5 mV | 3.80 mV | 4.42 mV | 3.51 mV | extracted | bitline |
| Bitline loop phase margin | 2% to 100% of full scale | at least 55 degrees | 61.0 | 63.0 | 58.6 | extracted | loop |
| Net node leakage | zero input, 85 C | at most 1 nA at fast | | | 0.30 nA | extracted | leak |
| Analog power | full scale | at most 90 uW at typ | 41.6 uW | | | extracted | power |
| Controller bench | self-checking checks that fail | 0 | 0 of 17 | | | RTL | logic |
| Controller reset | output bits unknown after reset | 0 | 0 | | | RTL | logic |
| Setup slack | worst of slow and fast Liberty, 5% derate | at least 0 | 3.71 ns | | | routed | flow |
| Hold slack | worst of slow and fast Liberty, 5% derate | at least 0 | 0.13 ns | | | routed | flow |
| Routing violations | after detailed routing | 0 | 0 | | | routed | flow |

The project holds these further rows from its design review:

| Parameter | Condition | Limit | typ | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|---|
| Cascode own gain | | at least 100 | 165 | 131 | 177 | extracted | bitline |
| Bitline loop DC gain | | at least 40 dB | 45.6 dB | 45.4 dB | 42.3 dB | extracted | loop |
| Calibration window error | counted window against the last ten periods of a 40 us run, which are not yet settled (see below) | within 0.02% | +0.018% | +0.004% | +0.005% | extracted with RTL | startup |
| I_cal amplifier phase margin | | at least 45 degrees | 54.8 | 58.2 | 57.0 | extracted | ical_loop |
| Net node leakage at low supply | zero input, 85 C, 1.08 V | at most 1 nA | | | 0.47 nA | extracted | leak |
| Net node leakage under mismatch | worst of 30 samples | at most 1 nA | | | 0.39 nA | extracted, integrator schematic | leak_mc |
| Net node leakage under mismatch at low supply | worst of 30 samples, 1.08 V | at most 1 nA | | | 0.52 nA | extracted, integrator schematic | leak_mc |
| Channel runs that complete and fire once a period | 11 inputs from 2% to 100% of full scale | every run | 11 of 11 | 11 of 11 | 11 of 11 | extracted | sweep |
| First firing from a supply ramp | every node at 0 V | at most 20 us | 4.95 us | 6.55 us | 4.38 us | extracted | powerup |
| Dead time of ifc_core alone under mismatch | worst of 30 samples | at most 8 ns | | 7.51 ns | | extracted | core_deadtime |
| Worst bias branch against its design current | ifc_bias alone | within 4% | +1.23% | -2.08% | +1.78% | extracted | bias_branches |
| Drawn area of ifc_bias | bounding box | at most 5,000 um2 | 4,619.6 um2 | | | layout | area |
| Window after a column-current step | opened 2 us after a step of 5% to 95% of full scale or back, worse direction | at most 0.1 LSB | 0.023 LSB | 0.021 LSB | 0.037 LSB | extracted | step |
| Calibration window from a supply ramp | en 1 us after the ramp, on I_cal alone, 16th to 271st firing | within 0.05% | +1.18%, not met | -0.43%, not met | +0.39%, not met | extracted | ical_powerup |
| Calibration window after the wait | en 500 us after the ramp, on I_cal alone | within 0.05% | +0.0004% | +0.0005% | +0.0010% | extracted | ical_powerup_wait |

The calibration window error of the startup bench is read against the last ten periods of a 40 us run, which are not yet settled; against settled periods the whole channel reads +0.030%, +0.026% and +0.008% with en 500 us after a supply ramp (Power-up), which signoff/pending lists against that row. The row of the 1 us case stands open in signoff/pending.

The model bench also prints what it fitted. These are the terms behind the INL:

| Model parameter | typ | slow | fast |
|---|---|---|---|
| Node capacitance (core and input stage) | 0.807 pF | 0.881 pF | 0.733 pF |
| Charge per firing | 0.418 pC | 0.455 pC | 0.383 pC |
| Comparator delay at full scale, at 2% | 3.37 ns, 3.21 ns | 3.95 ns, 3.89 ns | 3.23 ns, 3.13 ns |
| Reset width | 2.32 ns | 3.07 ns | 2.08 ns |
| Net node leakage, worst level | 0.18 nA | 0.22 nA | 0.30 nA |
| I_cal | 0.9996 uA | 0.9995 uA | 0.9995 uA |
| kT/C noise per reset | 72 uV | 65 uV | 82 uV |
| Comparator jitter per firing (estimate from .noise) | 190 ps | 207 ps | 193 ps |

The comparator noise is an estimate from a `.noise` run at the static trip, because ngspice has no periodic noise analysis and its devices are silent in a transient. kT/C noise and jitter add to each period independently. With the figures fitted at fast (193 ps of jitter, and 82 uV of kT/C noise, or about 60 ps of period at full scale, at each firing), the end of 255 periods moves by about 3.2 ns rms against a 383 ns period, which is 0.008 LSB by hand calculation, so noise is left out of the INL figure.

## Typical performance

The curves are drawn by `make datasheet-plots` (ifcounter/datasheet.py) from the tables of the CI run named under Electrical characteristics, and from `make bitline-step` for the bitline's step response.

The model's transfer curve after calibration is straight to within 0.47 LSB at typ, slow and fast. The extracted channel bows more than the model at typ and slow, beyond 0.47 LSB at slow, so take the INL figures as the model's estimate and not as a bound on the circuit. The bow comes mostly from the dead time; the comparator delay moves by at most 0.8 ns over the input range, highest near half of full scale. It is about the same at slow and fast, because the larger dead time at slow comes with a larger charge per firing.

![Transfer curve and INL, model](plots/transfer_inl.png)

The model's firing period follows the transistor channel over the whole input range. The points are the sweep bench at eleven inputs from 2% to 100% of full scale on the extracted blocks, and the lines are the model fitted at the same corner.

![Firing period against input current, transistors and model](plots/period.png)

![Dead time at each corner, extracted ifc_core](plots/dead_time.png)

The bitline's response to a step of the column current was taken at typ, slow and fast on the extracted blocks with the schematic input stage (`make bitline-step`, recorded on the circuits of revision fdb5e16, where the bench was added). The first step is larger because at zero input the cascode carries only the keeper's current.

| Step | Excursion (typ, slow, fast) | Back within 5 mV of the 50% level |
|---|---|---|
| 0 to 50% of full scale | -97.7, -92.0, -111.1 mV | 3.4, 2.9, 3.2 us |
| 50% to 100% of full scale | -24.4, -22.4, -25.1 mV | 1.8, 1.9, 2.0 us |

![Bitline after column-current steps](plots/bitline_step.png)

## Layout

Every analog block is drawn in Magic from the PDK's device generators, passes the KLayout DRC deck and matches its schematic in LVS. No part of its N+ diffusion lies more than the 20 um of the latch-up rule LU.b from a substrate tie: `make latchup-check` finds the worst part 14.2 um from one, in ifc_bias, on the drawn layouts (CI run named under Electrical characteristics). The channel is drawn as one block that places the four and draws the straps between them. ifc_ctrl is placed and routed by the stock OpenROAD flow on sg13g2_stdcell. The areas are the blocks' bounding boxes, as signoff reports them.

| Block | Size | Area | Notes |
|---|---|---|---|
| ifc_channel | 366.2 um x 272.7 um | 99,900 um2 | The four blocks below, the vref and vbl decoupling capacitors and the straps between them |
| ifc_ical | 189.1 um x 219.9 um | 41,600 um2 | Diode and output units in rows D O O D and O D D O, a dummy unit at each row end |
| ifc_bias | 59.5 um x 77.6 um | 4,620 um2 | One reference unit on vbn, the local diode's segments between those of the sinks and the keeper about one centre, the PMOS diode and the OTA tail in the middle of the comparator tail's two rows |
| ifc_input | 68.8 um x 66.2 um | 4,550 um2 | Input pair common-centroid, keeper stacks interleaved, compensation capacitor over the devices |
| ifc_core | 72.1 um x 62.2 um | 4,490 um2 | Comparator input pair and mirror common-centroid, reset switch beside the integrating capacitor |
| ifc_ctrl | 174 um x 174 um | 30,300 um2 | 69 flip-flops, 43% utilisation after buffering |

The I_cal mirror takes 42% of the channel's area, because its units are sized for the gain error row. The channel's own pins sit at its lower edge (vdd, vss, ibias, vbl, cal, bl, ana_en) and its right edge (vref, fire, vr).

![Layout of the channel](plots/ifc_channel_layout.png)

![Layout of ifc_core](plots/ifc_core_layout.png)

![Layout of ifc_ical](plots/ifc_ical_layout.png)

![Layout of ifc_input](plots/ifc_input_layout.png)

![Layout of ifc_bias](plots/ifc_bias_layout.png)

![Routed ifc_ctrl](plots/ifc_ctrl_layout.png)

## Limitations

- The dead time at slow is 7.37 ns on the extracted blocks (deadtime bench, CI run named under Electrical characteristics). It meets the 8 ns row but misses the 5 ns stretch goal and the design review's 6 ns budget. The model puts its cost at 0.46 LSB of INL at slow (model bench, same run), and the extracted channel bows more there.
- The reset switch sits in the vdd well, so vr must never rise above vdd, also while the supply ramps.
- The leak_mc bench takes the integrator as a schematic, because the extracted ifc_core has no separate integrator. The switch's drain and the integrating capacitor carry no wiring of their own there.
- The first counted calibration periods spread by up to 0.60% at fast while the I_cal loop settles after enable (startup bench, extracted). The counted window is within 0.02% of the last periods of a 40 us run, but +0.030% and +0.026% off settled periods at typ and slow (`make powerup-long`, en 500 us after a supply ramp).
- At fast the cascode gate's pre-bias sits about 24 mV above its settled level while ana_en is low (schematic, scratch runs of an earlier session).
- ifc_bias puts one 4.6u/30u unit (138 um2) of gate on vbn beside the mirror's own 1,600 um2, and makes its branches from local diodes. The first firing from a supply ramp takes 6.5 us at slow (`signoff sim signoff/ifcounter.toml powerup --corner slow` at revision 51b112f, extracted), and the I_cal loop's phase margin is 56.9 degrees with slow transistors and best-case passives (`make crossings` at revision 51b112f, extracted, in the recorded runs). The local diode is fed from the PMOS diode, so i_inv, i_dly and the keeper dip for about 2 us after ana_en rises, while the 1 uA reference pulls the tails' gates down.
- The branches of ifc_bias spread by 0.7% to 1.7% (one sigma, 30 mismatch samples of the bias_branches bench at slow, extracted), which adds an estimated 0.06 ns of dead time at one sigma.
- en must rise at least 500 us after the supply and ibias are up (Power-up), because the keeper current pre-biases the cascode gate slowly. With en 1 us after a supply ramp the first calibration window of the whole channel is off by -5.57% to +0.47% (`make powerup-long`, revision a094e03, extracted), and by -0.43% to +1.18% on I_cal alone (ical_powerup bench, CI run named under Electrical characteristics), against the 0.05% row, which stays open.
- The model leaves noise out of the INL, and its comparator noise is an estimate from `.noise`.
- The first window opens 2 us after column_enable rises. The bitline is then still about 15 mV low after a step from zero to 50% of full scale, which loses about 0.04 LSB in that window only (a hand estimate from the bitline step record).
