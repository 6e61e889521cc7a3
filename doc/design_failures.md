# Design failures

Each entry gives what was seen, its cause and the fix. Every figure here comes from a schematic simulation in ngspice, at the corner named. None comes from the model or an extracted layout. Each section says which decks made its figures.

## I_cal mirror and bias

These figures come from scratch decks of ifc_ical and ifc_bias, with an ideal source holding the bitline in place of the input stage, except the note on the break inductor, whose figures come from the ical_loop bench, and the last two notes, which name their benches and netlists.

**Wide single-finger PMOS.** A 100 um single-finger PMOS mirror gave 40 nA where 25 uA was meant. Fingers much wider than 10 um fall outside the range that the kit's model was fitted for. The comparator tail source is now 9 fingers.

**Diode at another drain voltage.** With the I_cal diode's drain at its own gate voltage (0.16 to 0.34 V over corners) and the output at 0.245 V, the mirror was off by several percent, because the long sg13_lv_nmos is not fully saturated at 0.23 V (about 1.7% per 100 mV of Vds). A replica of the cal switch now sits in the diode leg, and a small amplifier holds the diode's drain at vbl less the same switch drop.

**Gate leakage taken from ibias.** About 50 pF of thin-oxide gate on vbn leaks 1.1 nA at typ and 6 to 7 nA at fast and 85 C. While ibias fed the diode directly, that leakage was taken from the reference and gave -0.14% (typ) and -0.72% (fast) of gain error. The amplifier now drives vbn, so ibias no longer supplies the gate leakage.

**Amplifier offset from unequal drains.** The diode amplifier's first loads left 2.5 to 5 mV of offset between the two drains. Longer PMOS loads bring it to about 3.5 mV.

**Enable kicked vbn.** Mirror legs switched on vbn kicked it by 5 mV when ana_en rose, and I_cal was still 1.7% low 5 us later. No device on vbn is switched now. The PMOS output gates are switched, and the i_inv and i_dly sinks are steered to vdd while the channel is disabled.

**Diode loop phase margin.** The amplifier-driven diode loop first had 35 degrees of phase margin, from two integrators and the lag of the 100 um long units above about 100 kHz. A 20 pF cap_cmim and a 390 kOhm rhigh zero, a PMOS that hides the ibias pin's capacitance and a lower crossover give 49 to 55 degrees in scratch AC runs.

**Break inductor too small.** The I_cal amplifier's loop bench first broke the loop with a 1e12 H inductor, which still moved the phase by 3 degrees at 0.1 Hz and pulled the gain down below about 30 mHz. It now uses 1e15 H. The loop's phase margin is 46.3 degrees at fast and 85 C, close to its 45 degree row, so any change to the load on vbn or to the diode units must be followed by that bench.

**Calibration window from a supply ramp.** From a 1 us supply ramp with ana_en and cal raised 1 us later, the ical_powerup bench (ifc_ical and ifc_bias alone, bitline held at vbl, the firings placed on I_cal by the channel's firing law) read -0.47%, -0.72% and -1.32% at typ, slow and fast on the extracted blocks, against the 0.05% row. Two effects add up. The amplifier sources through its PMOS mirror without limit but sinks only XMa's 0.15 uA, so vbn overshoots while the 100 um units lag vbn by 1 to 2 us, and it then comes back at a few mV/us. The zero capacitor must end at vbl, about 5 pC, and any charge that ibias puts on it while vbn slews, in excess or short of that, comes back through the loop's slow pole near the zero, with the time constant RzCz (11 us with 550 kOhm). An 825 kOhm XRz (next note) moved the figures to +0.14% and -0.55% at typ and fast (extracted). With the bias block for a bank, which puts one unit on vbn, vbn is lighter and slews faster, I_cal overshoots by 19% to 34% at 8 us, and the same bench reads +1.24%, -0.18% and +0.39% at typ, slow and fast (revision 51b112f, the run stopped at 300 us so that I_cal has settled at slow). The loop runs from the supply and ibias alone, whatever ana_en does, so the datasheet then asked for en at least 150 us after the supply is up (500 us since, see Power-up wait set by I_cal alone under Channel benches). Scratch copies of the deck with ana_en and cal raised 100, 150 and 200 us after the ramp read +0.003%, +0.051% and +0.001%, then +0.0005%, +0.006% and +0.001%, then +0.0004%, +0.001% and +0.001% at typ, slow and fast, and the ical_powerup_wait bench held the 150 us case (it now raises en 500 us after the ramp). The row of the 1 us case is listed as open. These attempts were run on scratch copies of the schematic with the same deck:

| Change | typ | slow | fast | Why it was not kept |
|---|---|---|---|---|
| XRz to vbl and no XCz, so the loop has one integrator | +0.09% | | | the amplifier's offset and the gate leakage of vbn then flow in XRz, 0.15% at typ and 1.5% at fast with a tail-current pair |
| PMOS pair with a 0.3 uA tail from a vbn replica, and an NMOS follower from nref that charges vbn | -2.8% | | | the tail slews vbn at 7 mV/us, and the follower overshoots |
| XCz's bottom plates on vbl, so the capacitor starts at its final charge | -0.83% | | | vbl carries the loop's signal, and the ical_loop bench read 3 degrees |
| nz held at vbl by a switch while cal is low and for 5 to 8 us after it rises (a current-starved delay on a vbn replica), with a PMOS sink half on a flipped-voltage-follower node beside the pair | -0.01% to -0.08% | -0.03% to -0.12% | -0.05% to -0.20% | no sizing met all three corners, its follower oscillated at slow until its gate got 1 pF, and it left nref 3.5 to 9.6 mV above vbl (I_cal -0.05% to -0.34%) |

**I_cal loop margin at slow devices and best-case passives.** At ss, 1.08 V and 0 C with best-case resistors and capacitors, the I_cal loop had 45.2 degrees (extracted), because the zero rises with the smaller XRz and XCz while the crossover falls. XRz is now 825 kOhm, two 138 um segments in series, which lowers the zero to about 10 kHz and raises the crossover by half. The ical_loop bench then reads 64.4, 66.7 and 62.6 degrees at typ, slow and fast and 58.0 degrees at slow_bcs on the extracted ifc_ical and ifc_bias (crossover 57.5, 40.2, 43.7 and 27.4 kHz). With a stand-in ifc_bias that puts one ifc_bias_unit on vbn, the schematic reads 56.9, 60.9, 58.1 and 58.9 degrees (crossover 80.8, 58.6, 59.5 and 39.3 kHz), against 66.2, 69.0, 63.7 and 59.7 degrees with the ifc_bias of that time. With the drawn bias block for a bank and the 825 kOhm XRz together, the extracted blocks read 54.7, 58.2 and 57.0 degrees at typ, slow and fast (crossover 78.4, 56.6 and 58.3 kHz, `signoff sim signoff/ifcounter.toml ical_loop --corner typ,slow,fast` at revision 51b112f), and 56.8, 56.9 and 52.2 degrees at fast_low, slow_bcs and fast_wcs (`make crossings`, doc/recorded_runs.md). A 1.1 MOhm XRz gave more margin at slow_bcs (65.6 degrees) but only 50.2 degrees at typ with the stand-in, at a 99 kHz crossover.

## Input stage

These figures come from scratch decks of ifc_input with ideal bias currents, except the loop-gain note (loop bench) and the slow-corner note (bitline bench).

**Cascode gain too low.** A single sg13_lv_nmos cascode reached a gm/gds of only 35 to 100, even at 16 um length (40u/16u gave 58 at vint = vref), because the halo implants make the gain grow only slowly with length. The bitline would then follow each 0.5 V reset of vint by several mV. The cascode is now two series devices on one gate (40u/1u over 10u/4u), which gives a gain of 330 to 400 with 0.17 V of headroom.

**Loop gain low.** A plain five-transistor OTA on the cascode gate gave 18 dB of loop gain, from the low output resistance of single lv devices. Every OTA device is now a composite pair on one gate, which gives 41 to 45 dB and keeps the five-transistor topology.

**Loop gain read 13 dB low.** The loop bench first read 31.7 dB, because its 1 MH break inductor loaded the OTA output at 1 Hz. The break inductor is now 1e12 H.

**Keeper imbalance at fast.** The keeper first put -3.8 nA, then -7.8 nA, of net current into vint at fast. The NMOS keeper diode sat at a Vds equal to its Vgs of about 50 mV, while the sink on the bitline sat at 0.25 V. A cascode pair (XMks, XMkc) now holds the sink's drain at the diode's own drain voltage, which leaves -0.21 nA at worst.

**Slow corner ran short.** At slow the 2% full-scale channel run gave one firing in 45 us, because the capacitor is 1.1 times larger at the wcs corner. The 2% run now lasts 52 us.

**Pre-bias high at fast.** While ana_en is low, pre sat 25.6 mV above the gate's settled level at fast, so the bitline started 22 mV high at enable and took 13 us to come within 0.5 mV. At fast and 85 C the cascode carries its 15.6 nA keeper current with the gate 10 mV below bl. The diode-connected replica could only hold its drain at its own gate, so both replica devices sat in triode (3 mV and 17 mV across them, against 129 mV and 70 mV across XMcas and XMcasb). The replica's current was right, and it loses only 4 mV to the OTA output's leakage through the switch. A replica whose drain is held above its gate by a 1u/30u follower (XMfr) at keeper current, with a copy of that follower at four times the current (XMfp) driving the switch, was tried. The 6.3 pF gate then stays out of the replica loop, and a 1 pF cap_cmim on rep_d gives that loop 76 degrees of phase margin at every corner. The schematic figures below come from a scratch deck of the channel at zero input, with the integrating node held at vref + 30 mV and enable at 1 us. Settled is the gate's level at 60 us.

| Corner | Pre-bias, diode replica | Pre-bias, follower replica | Settled gate | Bitline within 0.5 mV, diode replica | Follower replica |
|---|---|---|---|---|---|
| typ | 344.8 mV | 342.3 mV | 343.2 mV | 8.4 us | 8.3 us |
| slow | 411.9 mV | 409.4 mV | 411.2 mV | 8.1 us | 8.0 us |
| fast | 266.4 mV | 238.5 mV | 240.8 mV | 13.0 us | 9.0 us |

The bitline still moves by about 20 mV at enable at every corner, because ifc_bias turns the OTA tail on with ana_en, and the tail's step reaches bl through the input pair's gate capacitance. In the same deck, with the OTA tail kept on while ana_en is low, the bitline stays within 0.13 mV of its settled level from enable on, at typ and at fast. Settling within 2 us of enable at zero input therefore needs a change in ifc_bias or in the OTA, not in the replica.

The follower replica is not used. It moved the startup bench's cal_window_error at fast from -0.0185% to -0.0250%, outside the row's 0.02%, while leak at fast went from 0.217 to 0.235 nA (0.650 to 0.666 nA at 1.08 V) and the loop at typ stayed at 62.2 degrees and 44.1 dB (`signoff sim signoff/ifcounter.toml BENCH --corner CORNER`, schematic). The start-up transient with a correct pre-bias has not been examined yet, so the diode-connected replica stays until the OTA tail's step and the calibration window are looked at together.

## Core

These figures come from scratch decks of ifc_core with an ideal column current and ideal bias currents, except the reset switch notes, the comparator attempts and the static trip under mismatch, each of which names its own runs.

**CMOS inverter after the preamp.** At ss, 0 C and 1.08 V the plain inverter carried 0.53 uA at its trip (4.9 uA at typ) and lagged the preamp by about 2 ns, for a comparator delay of 4.5 ns at slow. Its PMOS became a current source from the one-shot's i_os diode, and the preamp's mirror is 0.13 um long. That gives 4.1 ns at slow, still over the 3 ns budget (listed in signoff/pending).

**Input pair at minimum length.** With a 4u/0.13u input pair the preamp's tail reached 1.0 V at slow, leaving 80 mV for the tail source. An 8u/0.3u pair with its body on the tail keeps the tail near 0.93 to 0.95 V.

**Reset settling.** An 8u reset switch with 1 pF of local vr decoupling settled with a time constant near 0.5 ns and left 0.6 mV between the two input currents. A 16u switch with 0.49 pF settles in about 0.35 ns.

**Reset switch leaked at low supply.** At ff, 85 C and 1.08 V the node leaked 1.10 nA at vref + 30 mV, against the 1 nA row. The reset switch's gate is then only 0.16 V above vr, and the 16u/0.13u switch alone leaked 1.18 nA into vint in a single-device check. The switch is now 21u/0.18u, which keeps its on-resistance at slow and leaks 0.45 nA per 16 um. The node now leaks 0.50 nA in that case, and the larger drain was offset by trimming the integrating capacitor from 22.2 um to 22 um square.

**Comparator delay at slow.** The comparator delay was 4.2 ns at slow against the 3 ns budget. Three sizing attempts, each run on the deadtime bench at slow, did not reach it:

| Attempt | Change | Delay | Reset | Dead time |
|---|---|---|---|---|
| base | | 4.17 ns | 3.41 ns | 7.59 ns |
| 1 | output inverter doubled (2u NMOS, 4u PMOS) | 4.71 ns | 3.50 ns | 8.21 ns |
| 2 | latch's first PMOS 0.5u to 2u | 4.04 ns | 3.44 ns | 7.48 ns |
| 3 | inverter halved, reset path widened | 4.29 ns | 3.26 ns | 7.55 ns |

The larger inverter loads the preamp output more than its current helps. The skewed latch settled in the set state at the operating point and fired the spare core of the deadtime bench at once, which would corrupt the trip measurement. A faster reset path moves typ and slow together. The figures are from scratch copies of the deadtime bench that reproduce it within 0.05 ns.

**Inverter load kicked through its gate.** A comparator-only ramp deck at slow (1.25 mV/ns, delay from the static trip to the latch output) showed that the lag is the sum of the preamp's (1.1 ns, 14.5 fF on 76 kOhm) and the inverter's (1.3 ns, 9.4 fF on 139 kOhm) output time constants and the latch's. The inverter load's gate (i_os) sat on a 1 uA diode of about 50 kOhm, and the output edge coupled into it through the load's Cgd against its own swing. The gate is now decoupled to vdd with 150 fF, and the load has its own diode of the same length, which saved 0.34 ns. With it, doubling the inverter no longer costs delay.

| Attempt (ramp deck, slow) | Change | Lag to the latch output |
|---|---|---|
| 4 | the base comparator of the table above | 3.77 ns |
| 5 | load gate decoupled, 4 uA load from its own 0.5u/0.13u diode | 3.16 ns |
| 6 | as 5, input pair 0.2 um long, latch's first PMOS 1u | 2.86 ns |
| 7 | as 6, inverter doubled (2u NMOS, 4u PMOS) | 3.12 ns |

Attempt 6 is kept. Other single changes to attempt 6 (mirror width, input pair width, inverter NMOS width) moved the lag by under 0.1 ns.

**Reset settling at slow.** The switch and the vr network settle with a time constant near 0.4 ns at slow, not 0.2 ns, because the 21u/0.18u switch starts in saturation with 0.5 V across it and is about 1.3 kOhm against the series pair of the integrating and vr capacitors. The node needs about 2.5 ns after the gate falls to come within 1 mV of vr there. At slow the reset width also differs by 20 to 50 ps between full and half scale, so the node's remaining slope at release turns into an error that depends on the input. A 1.55 ns reset left 30 mV unsettled and 3 mV between the two scales. The overshoot-dependent error is taken as the difference of the release errors at full and half scale less the same difference with a 6.7 ns reset (-0.23 mV at slow, the column current times the switch and source resistance, which acts as a constant period offset). It is 0.08 mV with a 2.6 ns reset and 0.03 mV with 3.0 ns, so the reset is 2.7 ns at slow. These figures are from a core-alone scratch deck with the charge tolerance given under Channel benches.

**Charge sharing in the starved delay.** Raising the delay source to 4 uA with a 2.3 fF capacitor gave a 1.55 ns reset at slow instead of the 2.4 ns expected, because dly_x, precharged to vdd behind the switch, dumped its charge onto dly. Moving the switch to the supply side then stretched the reset to 6.2 ns, because the source's own source node then jumped by 0.5 V and kicked its gate (i_dly) through Cgs. The switch is back between the source and dly, with a 3u/1u source (3 uA) whose drain is small enough that the jump stays a fixed part of the delay.

**Bias segments against the I_cal units.** The long bias devices on vbn are now stacks of 10 um segments. Against the single 100 um I_cal units they give 13% (typ) to 19% (slow) less current than the single 20 um devices did, and with the comparator and one-shot sized for full current the deadtime bench read 8.43 ns at slow. Against I_cal units built of 10 um segments they track within 3% over the corners, so the widths are set for those units.

**Spare core fired at the start.** With its enable tied high, the operating point of the deadtime bench could leave the spare core's latch metastable, and it fired once 5 ns into the run, 15 mV above the trip. The measurement took that as the static trip and read a comparator delay of 18 ns. The spare core is now enabled by the channel's ana_en, so its latch starts cleared.

**Static trip by DC sweep.** A DC sweep of the comparator's input did not converge at fast through the one-shot's flip. The deadtime bench takes the static trip from a 30 mV ramp on a spare core instead, over 200 times slower than full scale.

**Reset switch leaked at low supply under mismatch.** With 30 mismatch samples at fast and 1.08 V the leak_mc bench read 0.35 to 1.015 nA, and sample 8 missed the 1 nA row. At the low held levels (vint near vref + 30 mV, about 0.47 V across the switch) about 0.7 nA came from the reset switch's off-leakage, on top of the keeper's offset, which spreads from -0.35 to +0.30 nA at vint = vr where the switch carries nothing. At 1.08 V the switch's gate sits only 0.16 V above vr. A single-device deck (ff, 85 C, gate at 1.08 V, source 0.92 V, drain 0.45 V) gave 0.58 nA with the body on vr and 0.31 nA with it on vdd, while at 1.32 V the body on vdd leaks a little more (0.16 against 0.11 nA). At ss, 0 C and 1.08 V (gate at 0 V, 10 mV across) the body on vdd raises the on-resistance from 219 to 238 Ohm, and a 23u switch brings it back to 218 Ohm. The switch's body is now tied to vdd and the switch is 23u/0.18u.

| Attempt | Change | leak_mc, worst of 30, fast, 1.08 V | leak at fast, 1.08 V and 1.32 V | core_deadtime at slow | deadtime at slow | Release error at slow, full and half scale | Overshoot-dependent error at slow |
|---|---|---|---|---|---|---|---|
| base | 21u, body on vr | 1.015 nA | 0.581 nA, 0.137 nA | 7.105 ns | 7.588 ns | 10.17 mV, 10.40 mV | 0.045 mV |
| 1 | 21u, body on vdd | 0.736 nA | 0.313 nA, 0.182 nA | 7.104 ns | 7.587 ns | 9.45 mV, 9.68 mV | 0.074 mV |
| 2 | 23u, body on vdd | 0.761 nA | 0.335 nA, 0.194 nA | 7.109 ns | 7.592 ns | 10.47 mV, 10.69 mV | 0.060 mV |

Attempt 2 is kept, because it holds the switch's on-resistance and leaves more of the 0.1 mV budget for the overshoot-dependent error, at the cost of 0.025 nA of leakage. The worst leak_mc sample is sample 8 in every attempt. leak_mc is a schematic run of the integrator. The leak, core_deadtime and deadtime columns are on the extracted ifc_core of each attempt (with ifc_input and ifc_bias as schematics), from `signoff sim signoff/ifcounter.toml leak --corner fast --at vdd=1.08,1.32`, `signoff sim signoff/ifc_core.toml core_deadtime --corner slow` and `signoff sim signoff/ifcounter.toml deadtime --corner slow`, run on scratch copies of the configurations that point at each attempt's layout and integrator. The overshoot-dependent error is taken as in the note on reset settling at slow, from a core-alone scratch copy of the core_deadtime bench on the extracted core, with a 5.9 ns reset (i_dly at 0.4 uA) as the long one.

Note that vr must never rise above vdd, because the switch's vr sources now sit in the vdd well.

**Static trip under mismatch.** With 30 samples at slow, 6 of 30 core_deadtime runs failed in the measurement ("reset at 454.6 ns has no trip crossing before it"). The bench took the static trip from a spare core, which under mismatch has its own comparator offset. The trip now comes from the core under test. A first transient forces its node through 1 Ohm along a ramp from vref + 40 mV to vref - 40 mV at 30 mV per 2.6 us, with vr following the ramp so that the reset stays inert after the firing, and the full-scale run follows after `alterparam` and `reset`. The trip is read on the ramp source, not on the node, because the reset gate's edge kicks the node through the switch's overlap just as fire rises, which read the trip 12 uV low. On nominal devices the extracted figures moved by at most 0.3 ps at typ, slow and fast, and one sample takes about 13 s. With the 23u switch the 30 samples at slow (`signoff run signoff/ifc_core.toml`, extracted) give a dead time of 6.85 to 7.51 ns, a mean of 7.16 ns and a sigma of 0.15 ns, so the mean plus three sigma is 7.62 ns against 8 ns. The trips lie from -18.0 to +21.5 mV around vref (sigma 10.0 mV), inside the ramp.

## Channel benches

These figures come from the named benches on the whole channel, run with `signoff sim signoff/ifcounter.toml BENCH --corner CORNER`.

**Negative period-law dead time.** The first deadtime runs gave 2 T(I_fs) - T(I_fs/2) of -5 ns, because they measured the periods within 2.4 us of enable, while the bitline was still recovering from the column-current step and the cascode delivered extra charge. The bench now runs 6.5 us at full scale and 9 us at half scale and uses the last four firings of each, which gives 4.9 ns at typ beside a direct dead time of 5.6 ns.

**Period read before it settled.** The channel bench averaged every period after the third firing, and the sweep bench the last three of about six periods after 4 us, while the period was still rising after enable with the bitline loop (at 50% of full scale it is still 0.01% short 10 us after enable). At 50% of full scale the channel bench read 845.11 ns at typ with a spread of 5.2 ns, against 846.37 ns for the last period of a 22 us run, and the sweep read 447.56 ns at 95% against 448.02 ns from 20 to 30 us in a longer run. Both benches now take the mean of the periods from the first one after which every period lies within 0.02% of the last, and fail when fewer than three are left. The channel bench runs for 14 us and the sweep for 10 us plus 5 x 0.5 us / fraction, so that at every corner and fraction the rule is met with about one period or more to spare. The channel bench now reads 846.30, 919.83 and 774.71 ns at typ, slow and fast with spreads of 0.11 to 0.14 ns, 0.008% to 0.011% below the last period of 22 us runs (extracted blocks, revision afa28b8).

**Leakage read 10 nA at fast.** The leak bench first read 9.9 nA at fast. At zero input only the 10 nA keeper flows through the cascode, so the bitline loop is very slow and rang for about 20 us after enable, and the bitline's 500 fF took C dV/dt through the cascode from the held node. The first held level now lasts 25 us and the others 4 us, and the bench reads 0.15 nA.

**Start-up periods in the calibration.** With CAL starting at the 8th firing, the counted periods 8 to 12 still spread 0.6% at typ, and up to 1.9% short at fast, while the bitline recovered from the I_cal step for 8 to 10 us. The controller now discards 16 firings, so the counted window is off by at most 0.0035% over the simulated periods.

**Timestep too small.** Channel transients stopped with 'timestep too small', reported at node vbl, at several corners and benches. A run stopped just before the failure showed the one-shot's latch flipping at about 1 V/ns, with nothing unusual on vbl. Tighter gmin and abstol and 100 TOhm from every node to ground (rshunt, under 10 fA on any node) cured some cases. The failures moved with small netlist changes, so no single cause was isolated. Two circuit changes then cleared every bench at every corner: about 1 kOhm of rppd between vbl and its decoupling cap_cmim, whose model has a 55 mOhm series resistor, and wire estimates of 1 fF on the latch's inner nets (qb, done_b, fire_b), which had none. The wire estimates raised the dead time at slow from 7.63 to 7.81 ns.

**Timestep too small at the one-shot's flips.** The stops came back with the core of case V1 (deadtime bench at slow, 1.48 us, and core-alone scratch decks at fast). Every stop saved with all nodes fell on a flip of the one-shot's latch that a slow input had started: done_b falling from the starved delay's ramp (the end of a reset), or the spare core's comparator output crossing slowly into the NAND. The step had grown to 0.2 to 0.34 ns across done_b's 0.4 V fall, while the latch regenerates in about 30 ps, so the step landed several time constants into the regeneration and Newton diverged. ngspice then cut the step to 6e-22 s without recovering, and a 100-iteration limit (itl4) did not help. The node in the message is only the first node of the netlist in the failing part of the circuit (ibias for the core, vbl for the channel). The cause is the default charge tolerance of 10 fC, which is larger than the whole charge swing of a 1 to 3 fF latch node, so the truncation error of those nodes never limited the step. chgtol=1e-16 (0.1 fC) in the [spice] options cured the four stopped decks that were rerun with it, and the sweep bench then ran at all eleven fractions at typ, slow and fast without a stop or a pulse fault (I_cal units of 10 um segments, decks written as signoff writes them and run by hand). It adds about 13% of time points, moved the deadtime figures at fast by at most 0.02 ns and 0.4 ns of period, and moved the release errors by 0.5 mV, because the looser tolerance had integrated the switch's charge injection poorly.

**Calibration window at fast with segmented I_cal units.** With the reworked core and I_cal units of 10 um segments, the startup bench at fast read a calibration window error of -0.027% against the 0.02% row (16 us run, schematic core, extracted ifc_ical). A 45 us copy of that run with the bitline, vbn and nref saved showed the cause. The counted periods start 1% to 3% short while the bitline recovers from its dip at enable, then run up to 0.14% long around 17 us while the I_cal loop settles with a time constant near 8 us, and are within 0.002% only after about 34 us. The bench took its settled period from the last three periods of a 16 us run, which were still 0.12% long, so its figure was biased by about that much over the counted periods. The startup bench now runs for 40 us and takes the mean of the last ten periods, and reads -0.0022% at fast (`signoff sim signoff/ifcounter.toml startup --corner fast`). The first counted periods still spread 0.25%, which stays listed against the review's 0.02%.

**Bitline bench without an operating point at slow.** With the drawn blocks and the segmented bias devices, the bitline bench at slow stopped with 'Transient op failed, timestep too small' before its 2% channel run. The static stage alone and the channel alone each converge, but together they defeated gmin and source stepping at every point of the static sweeps, which then fell back on ngspice's pseudo-transient. A pseudo-transient of 10 ns steps (optran) found every point but took 13 minutes for the sweeps alone. The static stage now has its own supply, and the channel's supply and bias current are set to zero during the static sweeps and restored before its transients, so the sweeps converge at once and the bench takes 6.6 minutes at slow. The static stage's vbl also shared a node name with the harness's vbl source and so sat on an ideal source. It now has its own 2 kOhm.

**Long start-up run cut short.** The first `make startup-long` on the drawn blocks was stopped by signoff after the bench's 30 minutes, at slow and at fast, while the machine was fully loaded. With chgtol at 0.1 fC and the extracted blocks each 140 us run took about 70 minutes of CPU, so the bench now allows 120 minutes. Its results are in the recorded runs.

**Start-up runs slowed by the clock.** The startup bench took 19 minutes for each corner in CI (1,100 to 1,150 s, extracted ifc_core and ifc_ical, clean-clone run at revision 0b9bd6f), the longest of all and about a third of the CPU time of the whole sign-off. The 100 MHz clock was an analog pulse through 100 Ohm into the bridge of d_cosim, so ngspice stepped through two 0.2 ns edges every 10 ns although only the controller's RTL reads the clock. An 8 us scratch copy of the run at typ, on the same netlists, took 259 s with the analog clock and 89 s with a digital oscillator. The clock is now a d_osc straight into d_cosim. Its rising edges first sat 0.15 ns into each cycle, just after the analog edge's threshold, but en rose 1 us into the run at the same instant as a clock edge, and which of the two the controller saw first then depended on where ngspice put its time points. The rising edges now fall 5 ns into each cycle, so en is always taken half a cycle after it rises, and the first firing comes about 5 ns later than with the analog clock.

**Power-up wait set by I_cal alone.** The wait before en after a supply ramp was first chosen from the ical_powerup benches, which run ifc_ical and ifc_bias alone with the bitline held at vbl: with en 150 us after the ramp they read +0.0005%, +0.006% and +0.001% at typ, slow and fast. `make powerup-long` then ran the whole channel from the same ramp (revision a094e03, every block extracted) and read +0.097%, -0.93% and +0.008% with en 150 us after it, with the 16th period 18% short at slow. While en is low, the input stage's keeper current of about 11 nA charges the cascode gate and its 6.3 pF compensation capacitor up from 0 V through the pre-bias replica, and the bitline follows the gate. A scratch copy of the deck with en held low read the gate at 0.22 V of its 0.40 V at slow 150 us after the ramp and the bitline at 0.09 V, and the gate within 1 mV of its level 67, 245 and 332 us after the ramp at fast, typ and slow. When en rose, I_cal was steered onto a bitline 160 mV below vbl, vbn dipped by 21 mV and then overshot by 22 mV, and the I_cal loop took about 150 us to recover. The datasheet now asks for en at least 500 us after the supply and ibias are up, and both wait benches raise en 500 us after the ramp; the whole channel then reads +0.030%, +0.026% and +0.008% (`make powerup-long`, revision a499bd2). A faster pre-bias, which would shorten the wait, needs a stronger charging path that stops at the replica's level, and is not built. The first copy of the whole-channel wait bench stopped 180 us after en, which holds only about 390 of the 471 firings that its measurement reads at slow (463 ns at full scale), so it now runs 260 us after en.

**Calibration window read against unsettled periods.** With en 500 us after a supply ramp, `make powerup-long` (revision a499bd2, every block extracted) read the counted window +0.030%, +0.026% and +0.008% off 255 periods settled over 260 us at typ, slow and fast, while the startup bench of the CI runs reads the cal_window_error row at +0.018%, +0.004% and +0.005% against its 0.02%. The startup bench takes the settled period from the last ten periods of a 40 us run. In the long run those periods are still +0.027%, +0.050% and +0.009% above the settled period, because with one bias unit on vbn the I_cal loop overshoots by about 0.36% after enable (typ, 20th firing) and settles over about 80 us. The row's figure therefore reads low, and the whole channel is over the row at typ and slow. The bench is unchanged, because a startup run long enough for a settled reference would take an estimated 25 CPU-minutes a corner; signoff/pending lists the miss, and the mend belongs to the I_cal loop's recovery after enable.

**Compiled models missing outside signoff.** A deck run by plain ngspice stopped on an unknown pspnqs103va model, because the PSP models come from the kit's OSDI files. The test runner writes a .spiceinit that loads them beside each deck.

## Devices inside the model's range

These figures come from the ical, ical_loop, bitline and leak benches (`signoff sim signoff/ifcounter.toml BENCH --corner CORNER`), from a scratch deck of one mirror unit driven on its gate, and from a scratch copy of the ical bench in which cal rises at 20 us and stays high for 130 us. All are schematic figures.

**Mirror units as stacks.** The 4u/100u units are now ten 4u/10u segments on one gate. A stacked unit at 0.25 uA needs 35 to 47 mV more Vgs than the single 100 um device did, and reaches f_T (drain current over gate current) at 130 kHz at typ, 144 kHz at slow and 103 kHz at fast. Near f_T its phase is close to the single device's, but at 1 MHz it lags by 112 to 131 degrees against 68 to 74, because the distributed channel is now simulated.

**Diode loop crossover near f_T.** With the stacked units the diode loop crossed over at 82, 60 and 66 kHz (typ, slow, fast), 0.5 to 0.65 of the units' f_T. The amplifier inputs are now 2u/20u, which halves their current and gm, and XRz is 184 um long, so the crossover falls to 57, 41 and 46 kHz with 60, 63 and 54 degrees of phase margin.

**Slower amplifier attempt.** A 1u/60u amplifier input pair with a 1.37 MOhm XRz brought the crossover to 13 to 21 kHz at 62 to 64 degrees. It was dropped. At fast the amplifier's own gain fell so far that nref sat 17 mV above vbl (6 mV at typ), which made I_cal 0.6% low at fast, and the 27 us time constant of the loop zero left a tail that moved the counted calibration window by 0.047% at fast.

**Cal edges kicked vbn.** While cal was low, the output units' drain was pulled to 0.86 V at typ and 1.04 V at fast. Each cal edge moved it by up to 0.9 V, and vbn jumped by 1.4 mV (typ) and 2.3 mV (fast) when cal fell. I_cal is now steered into a node held within 1 mV of the calibrating drain level by a source follower, and vbn moves by under 0.01 mV when cal falls. When cal rises, the bitline still dips by about 100 mV while the input loop takes up I_cal, and vbn dips by 4 to 7 mV with it. The mean I_cal over 26 to 128 us after the rise is now within 0.001% of its settled value at fast, against -0.016% before.

**Cascode gain with fingers.** With the cascode's 40 um single finger split into four 10 um fingers, its own gain fell from 403 to 165 at typ. The single wide finger was outside the model's fitted width, so the higher figure is not trusted. The cascode_gain row (at least 100) is still met.

**Swept level read from 0 V.** The leak_mc deck's first DC sweep ran the held node from 0 V, because the parameter expressions in braces inside the quoted E-source expression were not substituted. The bounds are now .param lines, and the measurement fails on a sweep that spans less than 0.4 V.

## Layout of ifc_ical

The block is drawn by `make layout` from layout/ifc_ical.tcl against the finished schematic, with the steering follower, the cal inverter, the segmented amplifier inputs, the 184 um XRz and XCz as four plates. It measures 189.1 um x 219.9 um. The notes below come from `make layout` (Magic's own DRC), `signoff extract signoff/ifc_ical.toml ifc_ical` and `signoff run signoff/ifc_ical.toml` (KLayout DRC, LVS and the mirror_error row on the extracted block). Simulated figures name their own run.

| Result | Value | Source |
|---|---|---|
| KLayout DRC | no violation | layout |
| LVS | 151 devices and 7 ports match | layout |
| mirror_error at typ, slow, fast | +0.018%, +0.003%, +0.016% | extracted |
| gain_error, 3 sigma of 30 samples at typ | -0.55% (samples from -0.38% to +0.25%) | extracted ifc_ical, schematic ifc_input and ifc_bias |
| I_cal loop phase margin at fast | 54.0 degrees | schematic (the ical_loop bench) |
| I_cal loop phase margin at fast, loop broken in the extracted block | 53.1 degrees, crossover 45.0 kHz | extracted, scratch copy of ical_loop |
| Planted fault ical_source_off_rail | caught by LVS | layout |
| Latch-up rule LU.b on every part of the N+ diffusion | worst part 4.8 um from a substrate tie, against 20 um | layout (`make latchup-check`, CI run at revision 69fe2aa) |

**Generator vias.** The kit's MOS generator with its default source, drain and gate vias drew Metal2 0.1 um from the gate bar on 4u/10u fingers (M2.b). Every device is now generated with `viasrc 0 viadrn 0 viagate 0`, and the script draws its own vias.

**Guard ring with one gate pad.** With `topc 0` and a guard ring the generator put the ring too close to the free poly end (pSD.i, pSD.j). Every device keeps both pads, and the 0.5 um PMOS, whose stripes leave no room for a via between two pads, has its pad on top only, no ring and a drawn n-well and tap.

**Cells of an earlier run.** Magic read .mag files left in build/layout by an earlier run in place of freshly generated cells with the same name, and a label went missing. The script now clears the folder first.

**Labels off the grid.** findlabel gives a 5 nm box, and its centre lies off the 5 nm grid. Wires placed from it came out 0.195 um wide (M2.a). The script takes the box's corner.

**MIM area per device.** KLayout's deck refused the single 113u x 113u loop-zero cap_cmim (MIM.g, at most 5,625 um2 for each device), which Magic's DRC does not check. The schematic now has four 56.5u x 56.5u plates in parallel (3,192 um2 each, the same total area), drawn in a square with their bottom plates joined on Metal5 and their top plates strapped on TopMetal1. The extra perimeter moved the I_cal loop's phase margin at fast from 54.0 to 53.99 degrees (`signoff sim signoff/ifcounter.toml ical_loop --corner fast`, schematic).

**Minimum-length inverter.** The cal inverter's 0.13 um devices have source and drain contacts 0.51 um apart. Bare Via1 cuts there failed Magic's M2.c1 and V1.c, and the usual 0.31 um pads would have come 0.20 um apart (M2.b), with no room for the gate wire between them. Their contact strips are now brought out below the diffusion to vias moved 0.1 um outwards, the NMOS keeps its top gate pad only, and the gate leaves from the top pad and turns right on Metal2 before it drops to its track.

**Two rows of small devices.** The new devices, with the two 4 x 10 um stacks of XMsk1 and XMsk2, did not fit in one row across the capacitor. The small devices now sit in two rows, each above its own bundle of Metal3 tracks, and vdd and vbl, the nets that both rows need and that have no riser, are joined by Metal4 at the right end.

**Longer zero resistor.** XRz grew from 130 um to 184 um. Laid flat above the capacitor it would have widened the block by about 55 um, so it stands upright between the array's risers and the capacitor, as tall as the array, with no bend. The generator draws it with its own l of 184 um, and the extracted netlist carries the same length.

**Zero resistor in two segments.** The 276 um of the 825 kOhm XRz do not fit upright beside the array (184 um did). It is two 138 um segments side by side, 2.5 um apart, joined on Metal1 at the top, and the schematic holds the same two devices. `signoff run signoff/ifc_ical.toml` passes with mirror_error at +0.018%, +0.003% and +0.016% (typ, slow, fast, extracted).

**Substrate ties out of reach.** The 104 um mirror stacks had a substrate tie only under each row, and the long amplifier inputs and keeper sinks of the small-device rows only a tap at their left end, so parts of their N+ diffusion lay up to 72.7 um from a tie, against the 20 um of rule LU.b (`make latchup-check` on the drawn layout of revision 061c4e3). The kit's KLayout deck let them pass, because it judges an N+ region as a whole and each had one end within reach of a tie. A 0.4 um tie now runs up every gap between units, from the row's tie to the top of the stacks, and a small NMOS longer than 10 um gets a tie along its top, joined to its tap. `make latchup-check` then finds the worst part 4.8 um from a tie on the drawn layout, and `signoff run signoff/ifc_ical.toml` passes with mirror_error at +0.018%, +0.003% and +0.016% (typ, slow, fast, extracted), as before (both in the CI run at revision 69fe2aa).

**Loop bench on the schematic.** The ical_loop bench first included the schematic of ifc_ical_mirror and ifc_ical_amp directly, because the loop could only be broken inside the block, so its row was judged on the schematic although ifc_ical has a layout. The amplifier's input now leaves the block on its own pin (sense), apart from nref, and the channel joins the two. The bench opens the loop between those pins around the extracted block. It reads 58.6, 60.7 and 53.0 degrees at typ, slow and fast (crossover 55.6, 39.5 and 44.9 kHz), against 60.2, 62.7 and 54.0 degrees on the schematic (`signoff sim signoff/ifcounter.toml ical_loop --corner CORNER`, extracted ifc_ical with the schematic of ifc_bias). The extracted block puts about 42 fF of wire on nref, which the schematic leaves out.

## Layout of ifc_core

These notes come from `make layout` (Magic's own DRC), `signoff extract` and `signoff run` on a scratch copy of signoff/ifc_core.toml whose four schematic files leave out the wire estimates, so that LVS can match while the estimates are still in the cells. Every dead time here is the core_deadtime bench on the extracted core at the slow corner, unless it says schematic. The schematic of the same netlist, with its wire estimates, gives 5.87 ns at slow.

**Wire load of a channel-routed core.** The first layout for the split-bias netlist placed the PMOS and NMOS in two rows and routed every net in one metal3 channel between them. Its dead time was 11.13 ns at slow, against 8 ns. Extraction gave 5 to 19 fF on each one-shot and comparator net, while the schematic estimates 1 to 3 fF. Most of it was coupling between the vertical wires that each pin runs across the channel (a device's gate beside its own drain, above all) and between long lanes side by side. Dropping one net's wiring at a time in a scratch copy of the extracted run gave its effect on the dead time: about 0.26 ns per fF on dly, 0.2 on done_b and cmp_b, 0.12 on pre, 0.09 on q, rst_b and qb, and 0.01 on rst_gate. The layout was changed in these steps:

| Change | Main channel | Dead time at slow |
|---|---|---|
| Two rows, one channel for every net | 8 lanes | 11.13 ns |
| Gate vias beside a rail or quiet stripe, quiet nets on their own lanes | 14 lanes | 9.25 ns |
| One-shot ordered as a ring around the latch, with the reset buffer next to the switch, lanes taken in the order of their effect | 13 lanes | 9.06 ns |
| Quiet nets routed above the PMOS row and below the NMOS row | 6 lanes | 7.91 ns |
| NMOS pins of quiet nets joined straight across to the PMOS pin above them, fast lanes 0.2 um wide at 1.2 um | 3 lanes | 7.20 ns |

The extracted wiring of the final layout is still above the estimates in the cells:

| Net | Estimate | Extracted |
|---|---|---|
| dly | 2 fF | 5.0 fF |
| pre | 1 fF | 5.2 fF |
| q | 1 fF | 7.3 fF |
| rst_b | 1 fF | 4.2 fF |
| qb | 1 fF | 4.1 fF |
| cmp_b | 2 fF | 3.3 fF |
| done_b | 1 fF | 1.9 fF |

**Well spacing in KLayout only.** Magic's DRC passed n-wells of different nets 1.6 um apart, and the kit's KLayout deck refused them (NW.b1, at least 1.8 um of p-well between them). The wells are now 2.0 um apart.

**Missing label.** On a cell of this layout, `findlabel` for a missing label left the box where the previous command had put it, instead of returning the whole cell. The script parks the box far outside the cell before each look-up and fails when it is still there.

**Width per finger.** The MOS generator takes w for each finger, so `w 2 nf 2` draws 4 um. The device table holds the width of one finger.

**Via enclosure.** With bare 0.29 um via tiles Magic reported Metal1 and Metal2 enclosure errors (M2.c1, V1.c). Each via now gets metal of 0.30 by 0.38 um at least. Patches 0.31 um wide on stripes 0.51 um apart broke M2.b, and 0.30 um ones pass.

**Plate tie shorted to a top plate.** The first tie from the vdd strap up to the bottom plate of the inverter load's cap_cmim ran on Metal5 across the stack that feeds its top plate, and LVS found vdd shorted to i_inv. An extraction of that layout in Magic ran for minutes without an end and was stopped. The tie is now placed at least 2 um from the stack, and clear of every wire that rises from the PMOS row.

**Switch in the vdd well.** With the reset switch's body on vdd, its sources must still reach vr. The switch now sits at the left end of the vdd well with no well gap, and its source stripes rise on Metal1 to a vr rail of their own, with no n-tap beneath it, 0.85 um from the start of the vdd strap. The vr decoupling capacitor and the vr port are on that rail. The vdd taps to its right are within 10 um of every part of the switch, well inside the 20 um of LU.a. The block is now 72.1 um x 62.2 um, 2 um narrower than with the switch in its own well. It passes Magic's DRC, KLayout's DRC, LVS and the LEF check (`make layout`, `signoff run signoff/ifc_core.toml`).

## Layout of ifc_input

The block is drawn by `make layout` from layout/ifc_input.tcl and measures 68.8 um x 66.2 um. Four rows face two Metal3 channels: the keeper's PMOS stacks above the cascode row, and the OTA's PMOS row above its NMOS row with XMks and XMkc. The 6.3 pF XCc covers all four rows. The notes below come from `make layout` (Magic's own DRC), `signoff extract signoff/ifc_input.toml ifc_input` and `signoff run signoff/ifc_input.toml` (KLayout DRC, LVS, LEF and the input_cascode_gain row). Simulated figures name their own run.

| Result | Value | Source |
|---|---|---|
| KLayout DRC, LVS, LEF | pass, 48 MOS units match the 36 devices of the schematic | layout |
| Wiring on vint, bl and gate | 7.2 fF, 35.6 fF and 55.5 fF (1.5, 8.8 and 33.7 fF of them to vss) | extracted |
| Cascode gain of the block alone at typ, slow, fast | 164.9, 131.4, 177.0 | extracted (input_stage bench) |
| Loop phase margin and DC gain at typ, slow, fast, loop broken in the extracted block | 63.4, 65.3, 61.3 degrees and 45.7, 45.6, 42.6 dB | extracted, scratch copy of the loop bench |
| Planted fault keeper_return_missing | leak at fast reads 13.1 nA | extracted, patched scratch copy |

**Gate bars joined at the wrong height.** The first extraction found the nine keeper gates on i_kp as nine separate nets. The Metal1 jumpers between the bars of turned units were drawn while the rows still sat at their trial height, and the rows were moved afterwards. The jumpers are now kept in a list and drawn after the move.

**Pads on one lane.** A Metal2 drop and a Metal4 rise of dm landed 0.03 um apart on the same 0.2 um lane, and the 0.3 um pads left notches between them (M3.b). The lanes are now 0.3 um wide, as tall as the pads.

**Via4 under the capacitor.** Ties from the vss rails up to XCc's bottom plate, placed under the plate, broke Magic's MIM.i (Via4 within 0.81 um of the MIM) where a rail ran near the plate's edge. The plate is now tied on Metal5 bridges from the vss strap at the right edge, outside the MIM.

**Load mirror halves cost loop gain.** With XMldc and XMloc each split into two 4u/1u halves for a common-centroid row, the loop's DC gain, in a scratch copy of the loop bench on the extracted block, fell from 45.0 to 42.9 dB at typ and to 41.1 dB at fast, close to the 40 dB row. Schematic scratch decks split one pair at a time: the 4u/1u halves gave 42.2 dB at typ, the 2u/4u input halves 45.0 dB and the 1u/8u XMld and XMlo halves 45.7 dB. XMldc and XMloc are now whole and sit side by side in the middle of the XMld and XMlo halves (ld lo ldc loc lo ld), which gives 45.7, 45.6 and 42.6 dB at typ, slow and fast.

**Bitline bench without an operating point at slow.** With the final layout the bitline bench read 4.98 mV at slow against 3.67 mV before. The channel's operating point had failed gmin and source stepping in all three channel runs at slow, and ngspice's transient fallback ended with the cascode gate near 10 mV, because 11 nA of pre-bias charges the 6.3 pF gate in about 230 us. The 100% run then started with the bitline 430 mV low and was still recovering when the bench began to judge it. A scratch operating point of the same deck converged with more Newton iterations, and the bench now sets itl1=1000. It then reads 3.67 mV at slow (`signoff sim signoff/ifcounter.toml bitline --corner slow`), and typ and fast, which had converged, are unchanged.

**Loop bench in a scratch copy.** The loop bench first broke the loop at the cascode gate inside the block and included the schematic of ifc_input_ota and ifc_input_stage, so loop_phase_margin and loop_dc_gain were judged on the schematic. The scratch copy in the table moved the OTA's output drains off the gate net of the extracted block under test and loaded the OTA with a second extracted block whose own OTA has no tail current. It gave 0.6 to 0.8 degrees less phase margin than the schematic (64.2, 66.0 and 62.0 degrees). The extracted block carries 36 fF of wiring on bl, which the schematic leaves out.

**Loop bench on the drawn block.** The OTA's bitline input now leaves the block on its own pin (bl_sense), apart from bl, and the channel joins the two. The bench opens the loop between those pins around the extracted block, with a voltage and a current injected one at a time and combined by Middlebrook's rule, because the OTA's input gates load bl by about a third of the bitline's own 500 fF and a voltage injection alone would misread the gain near crossover. It reads 63.2, 65.0 and 61.0 degrees and 45.7, 45.6 and 42.6 dB at typ, slow and fast (`signoff sim signoff/ifcounter.toml loop --corner CORNER`, extracted ifc_input, ifc_core and ifc_ical with the schematic of ifc_bias), against 64.2, 66.1 and 62.0 degrees on the schematic.

## Layout of ifc_bias

The block is drawn by `make layout` from layout/ifc_bias.tcl and measures 120.8 um x 81.7 um. Its own configuration, signoff/ifc_bias.toml, judges each bias branch against its design current on the bias_branches bench, with ifc_bias enabled on the vbn of the I_cal mirror's schematic and each output held at its level in the running channel. Unless a note names another run, its figures come from `signoff sim signoff/ifc_bias.toml bias_branches --corner typ,slow,fast`, on the schematic where it says so and on the extracted block otherwise, and from scratch decks that put single devices on the real vbn.

**Branches off by up to 13%.** The first run of the bias_branches bench, on the schematic as it stood when the block was drawn, read the comparator tail 9.8% low at slow and the keeper 13.4% high at fast. Four causes were found in scratch decks:

- Narrow devices on vbn do not track the 4 um I_cal units. At the I_cal units' current density a 2 um wide stack of 6.25 um segments gave 17%, 23% and 11% less than a 4 um stack of 10 um segments (typ, slow, fast), and the keeper's 1u/54u gave 14%, 22% and 6% less. Every device on vbn is now 4.6 um (4.5 um for the two sinks) wide, and the keeper is ten reference units in series.
- Segments shorter than 10 um drift against the I_cal units' 10 um segments. With units of 8.6 um segments the OTA tail read -3.7%, -6.1% and -1.3%, and with 10 um segments -14.9%, -16.1% and -13.6% before their width was set, so its spread over the corners fell from 4.8% to 2.4%. Every segment on vbn is now 10 um long.
- The reference leg's drain sat at vbp, which follows vdd from 0.63 to 1.02 V over the corners, and a stack of two 10 um segments moves by about 1% per 100 mV of drain voltage. With 8.6 um segments the OTA tail spread over the corners by 6.9% without a cascode and by 4.8% with one. A cascode (XMcas) now holds the reference's drain at a unit diode's Vgs, 0.33 to 0.34 V at every corner, with its gate from a replica and a 0.3u/20u PMOS whose gate is on vss, so that the bias cannot rest at zero current.
- The comparator tail has only 0.14 V across it at slow. A 10u/1u finger then gives 4.8% less than the diode and a stack of two 10u/1u segments 3.0% less, so every PMOS of the mirror is now such a stack.

| Branch error | typ | slow | fast |
|---|---|---|---|
| First run, schematic: tail_ota, tail_cmp, i_inv, i_dly, i_kp | -3.5, -4.6, -3.3, -3.4, +2.5% | -6.8, -9.8, -6.2, -6.0, -6.9% | -1.0, -2.2, -0.2, -0.5, +13.4% |
| Drawn block, extracted: tail_ota, tail_cmp, i_inv, i_dly, i_kp | -0.3, -0.9, +0.3, +0.1, -0.9% | -1.1, -3.3, -0.8, -0.7, -0.5% | +0.5, +0.3, +1.5, +1.2, -1.3% |

The row's limit of 4% comes from the dead time. In a scratch copy of the core_deadtime bench at slow on the extracted core, 10% less comparator tail current added 0.55 ns, 10% less delay current 0.22 ns, and 10% less inverter load current saved 0.35 ns, against 7.11 ns with the design currents.

**Inner diffusion under Metal1's minimum area.** The 0.3 um inner diffusion of the two-segment XMcsrc failed Magic's M1.d. The script now widens the metal of every inner diffusion of a small stack.

**Long device tapped at one end.** KLayout's deck refused the 21 um XMcsrc in its own n-well with a tap on its left only (LU.a, no P+ diffusion more than 20 um from an n-tap). A device longer than 10 um now gets a second tap on its right.

**Enable beside vbp.** In the first extraction the ana_en track ran beside vbp for the whole block width with 7.8 fF between them. The tracks are now ordered so that vss and vdd lie between the enable nets and the bias nets.

**Heavier vbn.** The bias now puts about 1,900 um2 of gate on vbn, against about 300 um2 before, mostly in the keeper. With the extracted block the I_cal loop's phase margin at fast went from 54.0 to 55.9 degrees and its crossover from 45.7 to 35.8 kHz (ical_loop bench), the first firing from a supply ramp at slow from 6.03 to 7.87 us (powerup bench), and the calibration window error from +0.0021%, -0.0037% and -0.0022% to -0.0038%, -0.0116% and -0.0086% at typ, slow and fast (startup bench), all with `signoff sim signoff/ifcounter.toml BENCH --corner CORNER`. A bank with eight ifc_bias on one vbn will carry this load eight times.

**Leakage rose as the keeper fell.** The leak bench at fast read 0.201 nA (0.664 nA at 1.08 V) with the extracted block and 0.201 nA (0.665 nA) with its schematic, against 0.137 nA (0.581 nA) with the earlier bias schematic, whose keeper drew 113 nA at fast against 99 nA now. A scratch schematic with nine keeper units in series (110 nA) read 0.140 nA (0.604 nA). The keeper's net current into vint is negative there and cancels part of the reset switch's leakage, about 5 pA for each nA of keeper current, so a keeper nearer its design value leaves more of that leakage.

## Layout of ifc_channel

The channel is drawn by `make layout` from layout/ifc_channel.tcl, which reads the four blocks' GDS read-only and places them. It measures 366.2 um x 276.7 um. The notes below come from `make layout` (Magic's own DRC), `signoff extract signoff/ifc_channel.toml ifc_channel` and `signoff run signoff/ifc_channel.toml`.

**Wire capacitors in the channel's LVS.** signoff's LVS refuses a schematic with ideal elements, and cells/ifc_channel.spice carries the top's wire capacitance as plain capacitors for the channel benches of the models configuration. The channel's configuration takes the netlist without them, which `make layout` writes to build/cells/ifc_channel.spice. Its own benches simulate the extracted top, wiring included.

**Loops that could not be opened outside a block.** Both the bitline loop and the I_cal loop closed inside their blocks, so their benches could only include schematics. ifc_input brings the OTA's bitline input out as bl_sense and ifc_ical brings its amplifier's input out as sense, and the top joins each to its net right at the block's edge (0.95 fF on nref, extracted).

**Via over the resistor's contact.** A via stack placed on the end of XRvbl overlapped the generator's contact in its own cell, which Magic's DRC refuses. Each end is now taken 1.2 um out on Metal1 to a stack beyond the cell.

**Narrow TopMetal1 at a plate strap.** The strap to the vref capacitor's top plate met its riser edge to edge and left a notch 0.64 um wide (TM1.a). The horizontal strap now spans the riser.

**Open top plate.** The first LVS found XCvbl's top plate apart from the resistor, because the Metal3 from the resistor ended on the plate's stack, which starts at Metal4. A Via3 now joins them.

**rppd without EXTBlock.** Magic writes rppd, like rhigh, without EXTBlock, so LVS saw no resistor. layout/fix_resistors.py, which mended rhigh in ifc_ical, now adds EXTBlock to rppd as well and leaves a resistor read back from a mended block alone.

## Bias block for a bank

ifc_bias now puts one 4.6u/30u unit on vbn and makes every branch from local diodes, so that eight columns can share the I_cal loop. The figures below come from scratch decks of ifc_bias on the schematic of ifc_ical at each corner, with each output held at its level in the channel, except where a note names a signoff run.

**Narrow keeper drifted.** A keeper of one 0.46u/30u stack, a tenth of the diode's width, carried 74 to 107 nA over the corners, and one of 0.92u/60u 78 to 96 nA. The narrow-width shift of the threshold differs between the corners, while five 4.6 um units in series against two in parallel held 99.1 to 101.0 nA in the same deck. The keeper now keeps the diode's segment width, with five segments in series against the diode's two in parallel.

**Sinks on a weak diode.** With a local diode of two 4.6u/10u segments and plain sinks, i_inv and i_dly read 10% to 24% high. The diode's drain sat at its own 0.18 to 0.29 V while the sinks' drains sat at 0.5 to 1.0 V, and 10 um segments lose that much to drain-induced barrier lowering. The sinks' switches are now cascodes whose gate is the drain of a replica switch (XMnrep) above the diode, so every sink sees the diode's drain voltage, and the segments are 2 um wide, which moves the diode towards moderate inversion. The sinks then read within 1.6% at every corner.

**Keeper stack read low.** The five-segment keeper read 2.0%, 3.9% and 0.7% below the sinks at typ, slow and fast. The diode's segments gain current from the barrier lowering at their 0.3 V, and the inner segments of the stack, with almost no voltage across them, do not. The keeper's segments are 2% wider (2.04 um), which centres it at -2.1% to +1.8% on the extracted block (`signoff run signoff/ifc_bias.toml`).

**Comparator tail low at slow.** With the same unit for the PMOS diode and the outputs, the comparator tail read 3.1% low at slow, where it has 0.14 V across it against the diode's 0.45 V. The PMOS diode and its copy that feeds the local NMOS diode were first made 1.5% narrower (9.85 um), which gave -2.4% at slow and +1.2% at fast on the extracted block. They are now two strings of three segments (below), 7.3 um wide rather than the 7.5 um of the outputs' W/L, and the tail reads -1.4% at slow and +1.1% at fast (the same run).

**Sinks and keeper dip at enable.** The local NMOS diode is fed from vbp, and when ana_en joins the output gates (about 4 pF at vdd) to vbp, the 1 uA reference needs 1 to 2 us to pull them down. The keeper then fell to a third of its current for about 0.3 us and was back within 2% after about 2 us, in a transient from a supply ramp at slow with enable toggled three times. The reference unit's drain moved by less than 2 mV, because its cascode takes its bias from an always-on source (XMcsrc) and not from vbp. This dip is not mended. It falls in the first firings after enable, which the controller discards.

**Two vias on one track.** The drain and gate of a diode-connected 2u/0.5u device dropped to one track 0.3 um apart, and their Via2 cuts broke V2.b. A drop that lands within 0.6 um of another via of its net now joins that via on Metal2.

**Notches between pads.** Two pads 0.55 um apart on one 0.4 um track left notches 0.06 um tall (M3.b). The tracks are now 0.52 um wide, as tall as the pads.

**Crossover moved up.** With the lighter vbn the I_cal loop's crossover rose from 41.6 to 57.7 kHz at typ and from 28.9 to 41.0 kHz at slow, where the units' distributed channel adds more lag, so its phase margin fell from 63.1 to 58.4 degrees at typ, from 63.7 to 60.6 at slow, from 55.1 to 53.2 at fast, from 54.8 to 53.1 at fast_low and from 65.5 to 58.3 at fast_wcs. At slow_bcs, the lowest crossing, it rose from 45.2 to 47.5 degrees (ical_loop bench, `signoff sim signoff/ifcounter.toml ical_loop --corner CORNER` and `signoff sim sim/records.toml ical_loop --corner CORNER`, extracted blocks). These figures are with the 550 kOhm XRz of that time. The 825 kOhm XRz of the I_cal mirror's notes above brings slow_bcs to 56.9 degrees.

**Spread of the branches doubled.** The local segments are much smaller than the I_cal units that the old sinks mirrored. In 30 mismatch samples at slow of the bias_branches bench on the extracted block (a scratch configuration with samples = 30), the standard deviations were 1.2% for the comparator tail, 1.6% for i_inv, 1.9% for i_dly and 1.7% for the keeper, against 0.6%, 0.4%, 0.3% and 0.2% for the old block. With the sensitivities of the branch_error row's reason, that is 0.073 ns of dead time at one sigma against 0.037 ns before. The PMOS diode's own mismatch reaches every branch, so it and its copy now have 2.2 times the gate of an output unit, as two strings of three 7.3u/1u segments placed P F F P. The same run then gives 0.7%, 1.6%, 1.7% and 1.3%, or 0.064 ns (0.049 ns against 0.070 ns in a schematic run of both). The local segments were not enlarged, because the area row leaves no room for them.

**Operating point lost in one sample.** In sample 13 of that run the bench's operating point put vbn at 559 mV instead of 416 mV, and the transient drifted down from there for the whole 4 us, so every branch read 2.9 times its design current. The other 29 samples started settled. The bench relies on the operating point to settle the I_cal loop, whose time constant is tens of microseconds.

**Leakage figure moved by the settling.** The leak bench at fast read 0.308 nA (0.477 nA at 1.08 V) against 0.249 nA (0.415 nA) with the old block (`signoff sim signoff/ifcounter.toml leak --corner fast`, extracted). On a scratch copy of that deck the held node's current over the second half of the first level, where the figure is taken, still swings from 1.05 nA (12.5 to 15 us) to -0.10 nA (18 to 21 us), and the two blocks differ mostly between 15 and 18 us (0.28 against 0.03 nA). Over the last 4 us they read 0.169 and 0.180 nA, and i_kp stayed flat at 101.9 and 98.7 nA. The rise is a slower settling of the channel in the bench's window, not a change of the keeper.

**Calibration periods spread more.** The startup bench's first four counted periods spread by 0.31% at slow and 0.46% at fast, against 0.09% and 0.20% with the old block, while cal_window_error moved from -0.0117% to -0.0050% at slow and from -0.0088% to -0.0006% at fast (`signoff sim signoff/ifcounter.toml startup --corner CORNER`, extracted). With less gate on vbn the I_cal loop slews faster after enable, the early periods start 4.4% short instead of 3.0%, and they overshoot the settled period by about 0.3% before they return. The fix belongs to the I_cal amplifier (design review, case K6), so the block is unchanged.

## Linearity model

These figures come from the model bench at typ, with ifc_core and ifc_ical extracted and ifc_input and ifc_bias as schematics.

**Input stage at zero input.** The first core runs placed ifc_input beside ifc_core with no column current and drew the current from vint. The model's period at 50% of full scale was 847.6 ns against 838.2 ns for the channel (1.13%, a miss of the model_agreement row), and its constant term 2 T(I_fs) - T(I_fs/2) was -0.6 ns against 5.6 ns in the channel, which gave a false INL of 0.03 LSB. The input stage behaves differently with only its keeper current than with the column current flowing through it. ifc_core is now fitted alone, and the input stage's own charge per firing is taken from a separate run in which it carries the column current while its node is forced through the core's sawtooth (29.7 fF). The model then reads 839.3 ns (0.14%).

**Noise run that never settled.** With the node held at the static trip, the one-shot fired, cleared and fired again, so the operating point of the `.noise` run failed and its transient start never ended. The noise run now starves the one-shot's delay source, so the one-shot fires once and holds.

**Core runs inside the bias block's enable dip.** With the bias block for a bank, the clean-clone CI run at revision 8531d67 gave the model an INL of 0.63, 0.58 and 0.70 LSB at typ, slow and fast, against 0.43, 0.50 and 0.51 LSB at revision 734ec94, and a comparator delay of 76 ns at 2% of full scale at fast, with a delay-law residual of 762 ps. The model's core runs raise ana_en 20 ns into the run and last two or three firings, 1.2 us at full scale, and the same ana_en enabled the bias block, whose branches dip for about 2 us after enable while the 1 uA reference pulls the tails' gates down. The fitted delays were those of a starved comparator and one-shot. The bias block in the model's core, trip and noise decks is now enabled from the operating point on, and the core keeps its own enable edge. `make bench BENCH=model CORNER=fast` then gave 3.13 ns at 2% of full scale, a residual of 35 ps, a dead time of 5.31 ns at full scale (5.55 ns in the deadtime bench) and an INL of 0.47 LSB. The CI run at revision 877086b gave 0.39, 0.46 and 0.47 LSB at typ, slow and fast, with the delay at 2% of full scale at 3.21, 3.89 and 3.13 ns and residuals of 19 to 35 ps. The model's period at 50% of full scale is now 0.22%, 0.18% and 0.24% shorter than the channel's (within the 1% row), against +0.03%, +0.01% and -0.01% at revision 734ec94, when the channel bench still averaged unsettled periods and the bias block had no enable dip; the rest of that difference was not traced.

**Start-up run read as failed.** After the model bench took its start-up deck from benches/lib/controller.inc, it stopped at typ with 'startup: ngspice failed', although ngspice had finished. The harness brings cal_error out to an analog node, and ngspice lists that node in its log, where the bench's scan for the word error found it. The scan now matches whole words (error, aborted) and 'too small', and a test holds a log with cal_error that passes and three real ngspice messages that fail.

**Delay at 2% of full scale.** Timed from the static trip, the comparator delay at 2% of full scale moved from 2.8 to 3.35 ns over three firings of one run, while the faster runs repeat within 3 ps. A few tens of uV of drift on vref is enough at that slope. The delay law is fitted with each point weighted by its slope, because a delay error moves the period in proportion to the current.

## Controller

These cases come from the logic bench (`make logic`), which runs ifc_ctrl's RTL in Verilator.

**WAKE held after a stall.** The WAKE timeout ran only until the first firing, so a channel that fired a few times and then stopped (a bias that collapses after enable, or an I_cal path that opens) left the controller in WAKE for ever, with busy high and no cal_error. The timeout now restarts at every firing in WAKE, and the wake_stall check of the logic bench feeds five firings and then none, and requires cal_error 2,001 cycles after the last one was seen.

## Sign-off in CI

**Sign-off past 30 minutes.** With every block drawn, .ci/run ran the six configurations one after another, and the model bench ran its block and channel simulations one at a time, each ngspice on one thread, so each corner of the model bench was one long serial job and the times of the six configurations added up. The configurations are now targets of their own in the Makefile, run side by side by `make -j 8 -O test`, and the model bench runs four simulations at a time. The CI run of revision 8a865bf, which ran them side by side, still took 39 minutes (its flow also stopped early, below). The bitline bench's steady runs at 50% and 100% of full scale were shortened to 7.5 and 6.5 us, with the static stage powered down during them. The clean-clone run at revision 997ff3e then passed in 26 minutes, but the same work took 31 minutes at revision 3f06fd1, so the margin was too thin.

Most transient benches held their largest time step at 0.5 to 2 ns through the whole run, although the ramps between resets are straight lines and the resets, the comparator's regeneration and the one-shot force small steps by themselves. The largest step is now 5 ns in the channel, sweep, bitline and powerup benches and in the model's channel run, and 2 ns in the deadtime and core_deadtime benches, the startup bench and the model's start-up run. Each change was run alone on the same machine against the unchanged bench (signoff sim, CPU seconds at typ unless named):

| Bench | Before | After | Figure before | Figure after |
|---|---|---|---|---|
| channel | 95 s | 52 s | 845.115 ns | 845.114 ns |
| startup | 546 s | 425 s | -0.00390% | -0.00389% |
| sweep, 5%, 50% and 100% | 278 s | 176 s | 3 of 3 complete, 0 pulse faults | the same |
| bitline | 386 s | 269 s | 3.2528 mV | 3.2528 mV |
| deadtime | 434 s | 214 s | 6.0646 ns | 6.0642 ns |
| core_deadtime, typ and slow with their mismatch samples | 891 s | 363 s | 7.5078 ns worst sample | 7.5073 ns worst sample |
| powerup, slow | 144 s | 112 s | 7.9042 us | 7.9043 us |
| model, wall time of one corner | 120 s | 90 s | 0.0258% agreement | 0.0259% agreement |

No row was dropped. The next clean-clone CI run, at revision 734ec94, passed in 21 minutes (1,237 s), against 31 minutes for the same rows at revision 3f06fd1. Its figures agree with the earlier run's to the precision of the results tables, except the dead time at slow, which moved from 7.51 to 7.50 ns (7.5051 to 7.5049 ns).

**Flow stopped after the floorplan under a parallel make.** Once .ci/run ran the configurations side by side with `make -j 8 -O test`, the flow bench stopped after its floorplan stage, so setup_slack, hold_slack and route_violations had no value and the CI run failed after 39 minutes. The flow bench inherited MAKEFLAGS, MFLAGS and MAKELEVEL from the calling make, and the stock flow's own make then took its jobs and output grouping from the outer one. flow/run.sh now unsets the three before it calls the stock flow; `make -j 4 -O flow` then runs to the end in about 2 minutes, and the next clean-clone CI run (revision 997ff3e) gave the three figures (3.71 ns, 0.13 ns, 0 violations) and passed in 26 minutes.
