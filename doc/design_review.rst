Design review
=============

The architecture was reviewed against the specification before design work began, and again later by a second reader of the plan. The figures in those two tables are hand calculations on the plan, not simulations. The first channel on transistors was then reviewed as netlists, decks and waveforms. In the third table V1 and V2 were simulated on a copy of that channel, and V3 to V6 are hand estimates from the netlists and the kit's model cards. The fourth table comes from a review of the signed-off channel, and the fifth from a review of the drawn channel with the bank's load on its shared nodes. Each row gives a case that failed on the plan, its severity, the change that fixed it, and the bench or test that covers it. A cover marked *pending* is listed in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A gain budget of 0.25% systematic plus 3 x 0.25% random sums to exactly 1%. A 3-sigma figure from 30 samples scatters by about 13%, so such a design fails the row for about half of all seed sets. The keeper's mismatch also enters the gain.
     - high
     - I_cal random error at most 0.18% at 1 sigma (about 1,400 um2 per device, units at least 4 um wide), systematic at most 0.1% with the diode's drain voltage matched to the output's, keeper at most 0.03%.
     - ``ical`` bench with the keeper, 30 seeded samples (gain_error row). ``make ical-samples`` with 300 samples at typ and 30 at slow and fast, in the recorded runs.
   * - R2
     - If ana_en grounded vbn, 1 uA would recharge 13 to 30 pF of mirror gate and the OTA would lift the cascode gate from 0 V at about 0.1 V/us. The first firing at slow would come at 17 to 25 us, against 20 us.
     - high
     - ana_en never touches vbn. The cascode gate is held at a replica level while ana_en is low. Enable to first firing is budgeted at 5 us at slow.
     - ``startup`` bench from the OFF state at every corner (first_firing row). ``powerup`` bench from a supply ramp with every node at 0 V at every corner (powerup_first_firing row).
   * - R3
     - Calibration began at the first firing, while the loop was still recovering from I_cal, so 60 to 160 fC of recovery charge fell into the counted periods (0.06% to 0.16% gain error).
     - medium
     - CAL starts at the 8th firing after enable. The transistors showed that the bitline recovers from the I_cal step for 8 to 10 us, so ``ifc_ctrl`` now discards 16 firings.
     - ``startup`` prints the error of the counted window against settled periods over 40 us (cal_window_error row, within 0.02%) and the spread of the first four counted periods (listed while over 0.02%). ``make startup-long`` compares tcnt with 255 settled periods. The ``logic`` bench puts a glitch on fire as en rises and requires tcnt within one cycle of 255 periods (glitch_at_enable), and drops en and rst_n inside CAL and inside a window (logic_bench row).
   * - R4
     - The model's first conversion assumed a settled channel and a 2 us start, unrelated to the transistors.
     - medium
     - The model bench starts its controller timeline at the first firing of a transistor run from enable.
     - ``model`` bench prints the first-firing time that it used (model.first_fire_us), taken from its own run of the channel with ifc_ctrl in d_cosim from enable, beside first_code and first_done_us.
   * - R5
     - Calibration accepted any T_cnt below the counter's overflow, so a weak ibias or a column left on gave wrong codes with no error.
     - medium
     - cal_error unless 8,500 <= T_cnt <= 13,000 cycles, and cal_error when no firing comes within 20 us of enable.
     - Built into ``ifc_ctrl``. The ``logic`` bench calibrates at periods of 0.5, 1.0 and 1.35 times nominal, where cal_error must be high, low and high, and with no firing within 20 us of enable (logic_bench row).
   * - R6
     - One random start phase per input adds about 0.55 LSB of INL to an ideal converter, and the dead-time bow is 0.72 LSB least-squares at 8 ns, not 0.64 LSB.
     - high
     - Transitions from the phase-averaged code, least-squares line over 2% to 95%. Dead time budget at most 6 ns at every corner.
     - ``model`` bench (inl row at every corner). pytest: an ideal T(i) gives at most 0.02 LSB, T = Q/i + 8 ns with Q = 0.4 pC gives 0.72 +- 0.02 LSB, a garbled or missing input fails.
   * - R7
     - A dead time taken from the vref crossing includes a preamp term that scales with 1/i and acts as an offset, so a direct figure reads high.
     - high
     - Superseded by S1 below, which found that the period-law figure reads low.
     - ``deadtime`` bench (dead_time row).
   * - R8
     - Three keeper mirror pairs of about 10 um2 leave 0.67 nA of net current at 1 sigma against the 1 nA leakage row, which runs at the nominal fast corner only.
     - medium
     - Keeper at most 0.2 nA at 1 sigma (at least 110 um2 per device) and 0.3 nA systematic at fast across the swing.
     - ``leak`` bench at fast (leakage row) and ``leak_mc``, 30 samples at fast, every one at most 1 nA (leakage_mismatch row).
   * - R9
     - Forcing vint with a ramp adds C dV/dt of several nA, and near vref the comparator fires into the forcing source.
     - medium
     - vint is held on settled levels from vref + 30 mV to vr, and the current is averaged on the second half of each level.
     - ``leak`` bench and ``tests/test_measure_leak.py``, and ``tests/test_leak_planted.py`` with +0.5 nA and -0.5 nA planted on the node.
   * - R10
     - A switch time constant of a fifth of the pulse leaves 3.4 mV of reset error, and the vr network adds about 10 mV. Only the overshoot-dependent part harms linearity, but a model that takes the charge per firing as C (Vr - Vref) is then 0.7% to 2% off.
     - low
     - The budget is on the overshoot-dependent part (under 0.1 mV). The model fits the charge per firing from a run with the bench's vr impedance.
     - ``deadtime`` prints the node error at the end of the pulse at both currents. The ``model`` bench fits the charge per firing from ifc_core runs with vr through 200 Ohm (model_agreement row).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The period-law figure 2 T(I_fs) - T(I_fs/2) equals the reset plus 2 t_c(I_fs) - t_c(I_fs/2). With a comparator delay that grows as the slope falls (7 ns at full scale, 9.9 ns at half scale) and a 3.5 ns reset it reads 7.6 ns, while the dead time is 10.5 ns.
     - high
     - dead_ns is the comparator delay plus the reset, both at full scale, with the delay timed from the crossing of the comparator's static trip voltage found on the same netlist. The period-law figure is printed beside it as dead_law_ns.
     - ``deadtime`` bench (dead_time row).
   * - S2
     - The loop is too slow to follow 2.5 MHz firings, so the bitline follows each 0.5 V step of vint through the cascode's own gain. At a gain of 30 that is about 8 mV, which a static bench does not see.
     - medium
     - The cascode's own gain is budgeted at 100 or more. bl_dev_mv is the worst of the static sweep and the instantaneous deviation in the free-running channel at 2%, 50% and 100% of full scale.
     - ``bitline`` bench (bitline_regulation row) and its cascode_gain row.
   * - S3
     - With start held high, the first window opened one clock after cal fell, and busy could not tell the array whether to keep its current off. Either reading of busy corrupts conversions.
     - medium
     - ``ifc_ctrl`` has a column_enable output, low in WAKE and CAL and high from SETTLE on. The first window opens 200 clock cycles (2 us) after column_enable rises. busy is high while a calibration or a conversion is in progress.
     - ``startup`` bench runs the controller through WAKE into CAL. The ``logic`` bench checks that column_enable rises as CAL ends, that the first window opens 200 cycles later plus one cycle in READY, and that busy is low only in READY (logic_bench row).

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - The dead time read 7.81 ns at slow on the schematic, while the one-shot's inner nets (dly, rst, dly_x) had no wire estimate. With 4 fF more on them the reset grew from 3.41 to 4.10 ns and the dead time reached 8.32 ns, over the 8 ns row before any layout.
     - high
     - Wire estimates on every net of the comparator and the one-shot. The reset pulse is 2.7 ns at slow, sized to the switch's settling (about 0.4 ns there), the inverter load has its own decoupled bias and the input pair is 0.2 um long. The deadtime bench gives 6.20 ns at slow on the schematic and 7.50 ns with every block extracted (CI run at revision 734ec94).
     - ``deadtime`` bench at every corner on the extracted ``ifc_core`` (dead_time row), and the ``ifc_core`` configuration of kind analog.
   * - V2
     - The channel stopped with 'timestep too small' at some inputs, for example 90% of full scale at typ and 65% at fast. The stop came as vint crossed vref while the one-shot's latch regenerated, and the message named vbl.
     - high
     - The default charge tolerance of 10 fC exceeded the whole swing of the latch's 1 to 3 fF nodes, so the step grew across the one-shot's flips and Newton diverged inside the regeneration. The [spice] options hold chgtol at 0.1 fC.
     - ``sweep`` bench at 2%, 5%, 10%, 20%, 35%, 50%, 65%, 80%, 90%, 95% and 100% of full scale at every corner (sweep_completes and sweep_pulses rows).
   * - V3
     - The comparator's inverter load and the one-shot's delay source shared one bias. When the delay started, its charge kicked the inverter load while the comparator was still deciding, which at 2% of full scale could give a runt reset or a second fire pulse.
     - medium
     - The delay source has its own branch from vbn.
     - ``sweep`` bench at 2% and 5% of full scale, which counts fire pulses in each period and flags resets shorter than the design width.
   * - V4
     - The 4u/100u I_cal units have an f_T near 100 kHz, while the diode loop crossed over at 50 to 90 kHz, and the quasi-static model leaves out their transit delay. Each cal edge swung the output units' drain by about 0.9 V and kicked vbn.
     - medium
     - Units built as stacks of ten 4u/10u segments, so their distributed channel is simulated (f_T 103 to 144 kHz in a scratch AC deck of one unit, schematic). The amplifier's gm was halved and the zero resistor lengthened, which brings the crossover to 41 to 57 kHz in the ical_loop bench (schematic), 0.28 to 0.44 of f_T. I_cal is steered into a follower node held near vbl while cal is low.
     - ``ical_loop`` bench at every corner (ical_loop_phase_margin row), and the ``powerup`` bench from a supply ramp (powerup_first_firing row).
   * - V5
     - The I_cal units (100 um long), the keeper and bias devices (20 to 54 um long), the cascode (one 40 um finger) and the OTA's 16 um fingers lay outside the MOS model's fitted range of 10 um.
     - medium
     - Every finger at most 10 um wide and every device at most 10 um long, long devices as series stacks. Matching and drain-voltage budgets checked again.
     - ``ical`` (30 samples), ``leak``, ``leak_mc`` (30 samples at fast), ``bitline`` and ``loop`` benches.
   * - V6
     - The start-up run ended about 15 us after enable, so only about 20 counted periods were judged, against periods of the same unsettled run. A ringing that decays in 5 to 10 us could leave 0.05% to 0.17% in T_cnt.
     - low
     - tcnt is brought out of d_cosim and compared with 255 settled periods of I_cal, from a run past the end of CAL.
     - ``make startup-long`` at slow and fast, recorded in the recorded runs.

Review of the signed-off channel
--------------------------------

The signed-off channel, with ifc_core and ifc_ical drawn, was read again with many columns side by side in mind. W3 and W4 were simulated on a copy of that revision, and W1 and W2 are hand estimates from the netlists and the run's currents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The references carry DC current that nothing stated. vr supplies the column current (about 0.4 pC each firing), so columns sharing one vr behind 200 Ohm move its level with each other's data, and 64 of them shift a full-scale code from 255 to about 249. vbl takes about 0.16 uA from each channel's replicas.
     - high
     - The datasheet gives the DC load of vr and vbl (1.003 uA and 0.156 uA at full scale, power bench at typ) and the largest source impedance of vr for N channels that keeps a full-scale column within 0.5 LSB, about 980 Ohm / (N - 1). A bank isolates each column's vr.
     - Datasheet, loads on the references. ``power`` bench prints vr_load_ua and vbl_sink_ua at every run.
   * - W2
     - The datasheet offered tcnt to a bank that shares one controller, but a column counted over another's T_cnt keeps its own comparator offset (4 to 6 LSB at one sigma at full scale), and two channels on one ibias split it by about 3%.
     - high
     - The datasheet says that T_cnt belongs to its own column and that every channel needs its own ibias, and gives the area of each drawn block and of the drawn channel.
     - Datasheet, loads on the references and layout.
   * - W3
     - The leak_mc bench at fast with vdd at 1.08 V read up to 1.015 nA over 30 samples, over the 1 nA row, because the reset switch's gate is only 0.16 V above vr there and its off-current adds to the keeper's spread.
     - high
     - The reset switch's body moved from vr to vdd, which nearly halves its off-current at 1.08 V, and it was widened from 21 um to 23 um to keep its on-resistance. With every block drawn the worst of the 30 samples is 0.520 nA (leakage_mismatch_low_supply row in the CI run at revision 69fe2aa, ifc_input and ifc_bias extracted, ifc_integrator schematic).
     - ``leak_mc`` at fast and 1.08 V with 30 samples (leakage_mismatch_low_supply row, every sample at most 1 nA).
   * - W4
     - The dead time had been shown at nominal devices only, with 0.41 ns of margin at slow.
     - medium
     - The core_deadtime bench now finds the static trip on the core under test, so that it holds under mismatch. Over 30 samples at slow the extracted core reads 6.85 to 7.51 ns (mean plus three sigma 7.62 ns, ifc_core configuration in the CI run at revision 734ec94), so the one-shot and the comparator were left as they are.
     - ``core_deadtime`` at slow with 30 samples on the extracted core (core_dead_time_mismatch row of the ifc_core configuration).

Review of the drawn channel and the bank's load
-----------------------------------------------

The channel with every block drawn was read again with a bank of eight columns in mind, as netlists, layout scripts, configurations and the run folders of a clean CI run. K1 and K2 were simulated on a copy of that revision with the bank's extra gate on vbn, K5 and K6 are runs of the channel and of its powerup bench carried on past CAL, and K3 and K4 are estimates from the netlists, the drawn blocks' areas and the flow's reports. The covers below name the runs that show each fix. The CI run is the clean-clone run named in the datasheet's electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - K1
     - The bank's I_cal loop. vbn carried about 5,200 um2 of gate, 1,926 um2 of it in ifc_bias (1,380 um2 in the keeper reference's ten series units). Eight columns on one vbn put about 30,400 um2 there, and the ical_loop bench with that load gave 26 degrees at slow transistors, 1.08 V, 0 C and best-case passives, where the single channel had 45.2.
     - high
     - ifc_bias puts one 4.6u/30u unit (138 um2) on vbn, with its own cascode into a PMOS diode, and makes every branch from a local NMOS diode fed by a copy of that PMOS diode. The keeper reference is five local segments in series. The I_cal loop's zero resistor grew from 550 to 825 kOhm. The amplifier's re-compensation for the bank's load belongs to the bank.
     - ``ical_loop`` at every corner (ical_loop_phase_margin row): 54.8, 58.2 and 57.0 degrees at typ, slow and fast in the CI run at revision 69fe2aa, and 56.8, 56.9 and 52.2 degrees at fast_low, slow_bcs and fast_wcs (``make crossings`` at revision 51b112f, in the recorded runs). The bank's loop bench is *pending* with the bank.
   * - K2
     - The bank's start-up. With the bank's load on vbn the channel first fired 26.1 us after enable at slow, against the 20 us row, and the 16th firing came with I_cal at 0.75 of its settled value, because nref winds up on the zero capacitor while vbn slews and the amplifier sinks only about 0.15 uA.
     - high
     - The lighter ifc_bias of K1. The single channel first fires 4.95, 6.55 and 4.38 us after enable from a supply ramp at typ, slow and fast (powerup bench, CI run at revision 69fe2aa). The amplifier's sink and the start-up of the I_cal loop are K6.
     - ``powerup`` at every corner (powerup_first_firing row). The bank's powerup bench is *pending* with the bank.
   * - K3
     - Area and power of a column. ifc_bias took 9,870 um2, two thirds of a bank column's budget, and the routed ifc_ctrl draws 410 to 627 uW, mostly in flip-flops on the free-running clock.
     - medium
     - ifc_bias redrawn in 4,620 um2 (59.5 um x 77.6 um), at most 5,000 um2. The controller's clocking and its power per column belong to the bank's controller.
     - ``signoff run signoff/ifc_bias.toml`` (area row, DRC, LVS, LEF and branch_error row). The controller's power at COLUMNS = 1 and 8 is *pending* with the bank.
   * - K4
     - The bitline loop bench left about 55 fF off bl, because the mirror's bl went to a node of its own and the top's wiring was missing.
     - low
     - The loop bench joins the mirror's bl to the loop's bl with cal low and carries the drawn top's Cw_bl. The top's wire capacitances are written by ``make top-wiring`` from an extraction of the drawn top, and CI checks them against the drawn top (``make wiring-check``). A test holds every bench's wire capacitors equal to the channel's.
     - ``loop`` at every corner (the specification's loop phase margin row, at least 55 degrees): 61.0, 63.0 and 58.6 degrees at typ, slow and fast in the CI run at revision 69fe2aa. tests/test_top_wiring.py.
   * - K5
     - Settling after a column-current step. A window that opens soon after a step gains up to 0.2 LSB, and the channel and sweep benches averaged every period after the third firing while the period still moved (period_spread_ns 5.2 ns at 50% of full scale).
     - medium
     - The datasheet gives the code error of a window against the time that it opens after a step, and asks for at least 2 us, which SETTLE provides after calibration. The channel and sweep benches take the mean of the settled periods only, and the model is fitted to them.
     - ``step`` at every corner (step_window_error row, at most 0.1 LSB): 0.023, 0.021 and 0.037 LSB at typ, slow and fast in the worse direction, in the CI run at revision 69fe2aa. ``channel`` prints period_spread_ns (0.11, 0.17 and 0.15 ns in the same run).
   * - K6
     - The first calibration after power-up. From a 1 us supply ramp with en raised 1 us after it, the window from the 16th to the 271st firing was 0.25%, 0.60% and 1.30% short at typ, slow and fast, so a 1 uA input read 251 in the first conversion at fast.
     - high
     - Not mended in the circuit: four attempts on the loop's start-up are in the design failures (I_cal mirror and bias), and none met all three corners. The datasheet asks for en at least 500 us after the supply and ibias are up, because the I_cal loop runs from them alone and the keeper current pre-biases the cascode gate and the bitline only slowly while en is low.
     - ``ical_powerup`` (cal_window_powerup row, at most 0.05%): +1.18%, -0.43% and +0.39% at typ, slow and fast in the CI run at revision 69fe2aa, listed as open in ``signoff/pending``. ``ical_powerup_wait`` (cal_window_after_wait row): +0.0004%, +0.0005% and +0.0010% in the same run. ``make powerup-long`` for the whole channel, in the recorded runs: -5.57% to +0.47% with en 1 us after the ramp, -0.93% to +0.097% with 150 us (revision a094e03), +0.008% to +0.030% with 500 us (revision a499bd2).
