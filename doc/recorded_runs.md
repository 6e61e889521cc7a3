# Recorded runs

These runs are too long for CI. Each is a make target, and its figures below were read from the run's own output. Every figure comes from transistors, with ifc_core and ifc_ical extracted from their layouts (capacitance only) and ifc_input and ifc_bias as schematics, unless a row says otherwise.

## I_cal mismatch

`make ical-samples` runs the ical bench with seeded mismatch: 300 samples at typ, and 30 at slow and at fast. The gain error is I_cal against the current into the ibias pin, with the keeper of ifc_input in place. The specification's row (gain_error) holds the 3-sigma band of 30 samples at typ within 1%, and the design review budgets the random part at 0.18% at 1 sigma.

| Corner | Samples | Sigma | 3-sigma band about the mean | Smallest and largest sample |
|---|---|---|---|---|
| typ | 300 | 0.159% | -0.518% to +0.434% | -0.557% and +0.461% |
| slow | 30 | 0.177% | -0.621% to +0.442% | -0.398% and +0.241% |
| fast | 30 | 0.139% | -0.510% to +0.325% | -0.379% and +0.170% |

Every band lies inside the row's 1% at every corner. signoff labels these runs schematic because ifc_input and ifc_bias are schematics, while their decks hold the extracted ifc_ical.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges that the three sign-off corners leave out: fast transistors and 85 C at the lowest supply of 1.08 V (fast_low), slow transistors at 1.08 V and 0 C with the best-case resistors and capacitors (slow_bcs), and fast transistors at 1.32 V and 85 C with the worst-case ones (fast_wcs). The slow corner itself is slow and cold, and is run by CI. The limits are the rows' own.

The first table holds two runs: the earlier one with ifc_core and ifc_ical drawn and ifc_input and ifc_bias as schematics, and one on the circuits of revision c525d75 (`make crossings`) with every block extracted and the channel's top wiring in cells/ifc_channel.spice.

| Bench (figure) | Limit | fast_low | slow_bcs | fast_wcs | fast_low, every block drawn | slow_bcs, every block drawn | fast_wcs, every block drawn |
|---|---|---|---|---|---|---|---|
| channel (period at 50% full scale) | 640 to 960 ns | 763.1 ns | 766.6 ns | 909.5 ns | 771.0 ns | 773.8 ns | 917.1 ns |
| deadtime (dead time at full scale) | at most 8 ns | 5.68 ns | 7.15 ns | 5.92 ns | 5.71 ns | 7.08 ns | 6.05 ns |
| loop (phase margin, DC loop gain) | at least 55 degrees, 40 dB | 62.2, 42.7 dB | 62.4, 44.1 dB | 65.8, 42.5 dB | 59.9, 42.4 dB | 61.0, 45.4 dB | 63.8, 42.3 dB |
| ical_loop (phase margin) | at least 45 degrees | 53.8 | 48.5 | 59.8 | 54.8 | 45.2 | 65.5 |
| leak (net node leakage at zero input) | at most 1 nA | 0.58 nA | 0.15 nA | 0.16 nA | 0.41 nA | 0.18 nA | 0.26 nA |
| powerup (first firing after enable) | at most 20 us | 5.46 us | 6.17 us | 4.10 us | 6.83 us | 8.06 us | 5.07 us |

Every block works and meets its rows at every crossing. The I_cal loop's phase margin is lowest with slow transistors and best-case passives, because the loop's zero moves up with the smaller resistor and capacitor while the units' f_T falls. With every block drawn it is only 0.2 degrees above its row there, and its crossover falls from 39 kHz at slow to 22 kHz, because the rebuilt ifc_bias puts about 1,900 um2 of gate on vbn, 1,380 um2 of it in the keeper's ten mirror units. The margin holds, but any further load on vbn must come with a smaller keeper. The fast_low leakage is also held by CI as the leakage_low_supply row.

The third run is on the circuits of revision 51b112f (`make crossings`), with the bias block for a bank, which puts one unit on vbn, the I_cal loop's 825 kOhm zero resistor, and the drawn top's wiring written by `make top-wiring` for that layout. Every block is extracted.

| Bench (figure) | Limit | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| channel (settled period at 50% full scale) | 640 to 960 ns | 771.97 ns | 774.96 ns | 917.58 ns |
| deadtime (dead time at full scale) | at most 8 ns | 5.67 ns | 6.96 ns | 5.90 ns |
| loop (phase margin, DC loop gain) | at least 55 degrees, 40 dB | 58.6, 42.4 dB | 59.2, 45.4 dB | 62.5, 42.3 dB |
| ical_loop (phase margin, crossover) | at least 45 degrees | 56.8, 58.6 kHz | 56.9, 38.3 kHz | 52.2, 78.3 kHz |
| leak (net node leakage at zero input) | at most 1 nA | 0.47 nA | 0.19 nA | 0.27 nA |
| powerup (first firing after enable) | at most 20 us | 5.79 us | 6.46 us | 4.32 us |

Every row is met at every crossing. The I_cal loop's margin at slow_bcs rose from 45.2 to 56.9 degrees: the lighter vbn raised the crossover, and the longer zero resistor put the zero lower. The lowest margin is now at fast_wcs, 52.2 degrees, with the highest crossover of the three (78 kHz), 7.2 degrees over its row.

## Calibration window past the end of CAL

`make startup-long` runs the channel with ifc_ctrl in d_cosim from the OFF state past the end of CAL (140 us) at slow and fast. tcnt is brought out of d_cosim through one analog node a bit, and is compared with 255 times the mean of the last 100 periods of I_cal before cal falls, in clock cycles. The design review budgets this error at 0.02%.

| Revision | Netlists | Corner | tcnt | 255 settled periods | Error |
|---|---|---|---|---|---|
| a01b487 | every block schematic, I_cal units of one 100 um device | slow | 11,693 | 11,693 | -0.0012% |
| a01b487 | every block schematic, I_cal units of one 100 um device | fast | 9,967 | 9,966 | +0.0099% |
| 6e9251b | ifc_core and ifc_ical extracted | slow | 11,727 | 11,726 | +0.0050% |
| 6e9251b | ifc_core and ifc_ical extracted | fast | 9,848 | 9,848.3 | -0.0027% |

One clock cycle is about 0.009% of tcnt, so every error is within a cycle of the settled window. CAL ended 124.7 us after enable at slow and 104.9 us at fast on the drawn blocks. The run takes about 70 minutes for each corner with chgtol at 0.1 fC.

## Calibration from a supply ramp through CAL

`make powerup-long` runs the whole channel, every block extracted and joined by cells/ifc_channel.spice, from a 1 us ramp of the supply, the references and ibias with every node at 0 V. ana_en and cal rise together some time after the ramp and stay high, and the bench counts the firings itself as the controller does. The window from the 16th to the 271st firing after enable is compared with 255 times the mean of the last 100 periods of the same run; the drift is that mean against the mean of the 100 periods before. The project rows cal_window_powerup and cal_window_after_wait hold the same error within 0.05% on I_cal alone, from ifc_ical and ifc_bias with the bitline held at vbl.

The runs with en 1 us and 150 us after the ramp were made on the circuits of revision a094e03, six runs side by side, in 29 minutes.

| en after the ramp | Corner | First firing after enable | 271st firing after enable | Settled period | Drift | 16th period against settled | Window error |
|---|---|---|---|---|---|---|---|
| 1 us | typ | 4.92 us | 118.52 us | 425.56 ns | -0.0002% | -19.7% | +0.414% |
| 1 us | slow | 6.52 us | 122.66 us | 463.35 ns | -0.026% | -30.5% | -5.565% |
| 1 us | fast | 4.36 us | 109.33 us | 389.72 ns | -0.000% | -4.9% | +0.468% |
| 150 us | typ | 1.08 us | 115.66 us | 425.56 ns | -0.000% | -1.9% | +0.097% |
| 150 us | slow | 2.07 us | 124.62 us | 463.34 ns | -0.005% | -18.0% | -0.934% |
| 150 us | fast | 0.78 us | 105.86 us | 389.72 ns | +0.000% | -1.0% | +0.008% |

With en 1 us after the ramp, vbn still rises when the channel starts, and I_cal overshoots; at slow the periods are still 29% short at the 20th firing and 15% short at the 80th, and they overshoot the settled period by 5% near the 160th. With en 150 us after the ramp, the I_cal loop has settled, but the input stage's keeper current has not yet pre-biased the cascode gate: at slow the gate is at 0.22 V of its 0.40 V, and the bitline at 0.09 V. I_cal is then steered onto a bitline far below vbl, vbn dips by 21 mV and overshoots by 22 mV, and the periods at slow are 25% short at the 6th firing and within 0.04% only after about 300 firings. The ical_powerup benches hold the bitline at vbl and so do not see this. The datasheet now asks for en at least 500 us after the supply and ibias are up.

The runs with en 500 us after the ramp were made on the circuits of revision a499bd2 (`signoff sim sim/records.toml powerup_long_wait --corner typ,slow,fast`, the wait half of `make powerup-long`), three runs side by side, in 30 minutes.

| en after the ramp | Corner | First firing after enable | 271st firing after enable | Settled period | Drift | 16th period against settled | Window error |
|---|---|---|---|---|---|---|---|
| 500 us | typ | 0.77 us | 115.52 us | 425.56 ns | -0.000% | -0.07% | +0.030% |
| 500 us | slow | 0.74 us | 125.73 us | 463.33 ns | -0.000% | -0.60% | +0.026% |
| 500 us | fast | 0.78 us | 105.86 us | 389.72 ns | -0.000% | -1.0% | +0.008% |

Every corner is within the 0.05% of the project rows with the datasheet's wait. The errors are still above the design review's 0.02% budget at typ and slow, because the counted periods still settle after the bitline's dip at enable (listed as cal_settling in signoff/pending).
## Bitline step response

`make bitline-step` runs the channel at typ, slow and fast (recorded on the circuits of revision fdb5e16, where the bench was added) with the column current stepped from zero to 50% of full scale at 25 us after enable, and from 50% to 100% at 45 us, each step with a 1 ns edge. The figures are read against the bitline's settled level at 50% (the median of the 5 us before the second step), which is the reference of the bitline_regulation row. The recovery time runs from the step until the bitline stays within 5 mV of that level.

| Corner | Level at 50% | Step 0 to 50%: excursion, back within 5 mV | Step 50 to 100%: excursion, back within 5 mV |
|---|---|---|---|
| typ | 248.49 mV | -97.7 mV, 3.42 us | -24.4 mV, 1.80 us |
| slow | 248.31 mV | -92.0 mV, 2.93 us | -22.4 mV, 1.92 us |
| fast | 248.63 mV | -111.1 mV, 3.21 us | -25.1 mV, 1.96 us |

The first step is the larger one, because at zero input the cascode carries only the keeper's 11 nA and its transconductance is much smaller than at 50%, so the loop must first slew the cascode gate. The bitline_regulation row judges the settled and free-running channel, not these transients. The charge that the bitline capacitance lends during a step reaches vint once the bitline has recovered, so only the part still missing when the window opens is lost. When the first window opens 2 us after column_enable, the bitline is still about 15 mV low after a step from zero to 50%, which is about 7.5 fC on 500 fF against 53 pC counted in the window (0.014%, or 0.04 LSB at 50%).
