* Column channel
.subckt ifc_channel vdd vss bl ibias vbl vref vr ana_en cal fire

* calibration mirror and bias
Xical vdd vss ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd vss vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias

* input stage and core
Xinput vdd vss bl vint vbl ana_en tail_ota i_kp bl ifc_input
Xcore vdd vss vint vref vr ana_en tail_cmp i_inv i_dly fire ifc_core

* reference decoupling
* vbl and vref come through 2 kOhm, so 1.4 pF gives a 3 ns corner against kickback
* About 1 kOhm sits between vbl and its capacitor, because with the cap_cmim directly on vbl, or behind
* 200 Ohm, ngspice stopped with 'timestep too small' at node vbl at several corners.
XRvbl vbl vbl_decap vss rppd w=1u l=2.5u  $ about 1 kOhm, half the source impedance, 1.4 ns with the capacitor
XCvbl vbl_decap vss cap_cmim w=30u l=30u  $ 1.4 pF against OTA and amplifier kickback
XCvref vref vss cap_cmim w=30u l=30u  $ 1.4 pF, 3 ns with the 2 kOhm source against comparator kickback

* wire capacitance of the drawn top
* Written by layout/top_wiring.py (make top-wiring), do not edit by hand. Each value is the
* capacitance of the net in Magic's flat extraction (capacitance only) of the drawn channel, less
* what the same extraction gives on the blocks' pins with each block alone, so it holds the top's
* straps and their coupling to every other net. The blocks' own wiring comes with their netlists.
Cw_ana_en ana_en vss 42.65f  $ 101.97 fF in the flat channel
Cw_bl bl vss 33.20f  $ 82.12 fF in the flat channel
Cw_cal cal vss 18.81f  $ 44.63 fF in the flat channel
Cw_fire fire vss 7.08f  $ 9.06 fF in the flat channel
Cw_i_dly i_dly vss 20.24f  $ 38.70 fF in the flat channel
Cw_i_inv i_inv vss 23.23f  $ 47.02 fF in the flat channel
Cw_i_kp i_kp vss 11.29f  $ 94.01 fF in the flat channel
Cw_ibias ibias vss 15.47f  $ 38.89 fF in the flat channel
Cw_nref nref vss 0.92f  $ 49.95 fF in the flat channel
Cw_tail_cmp tail_cmp vss 19.42f  $ 54.98 fF in the flat channel
Cw_tail_ota tail_ota vss 13.32f  $ 38.21 fF in the flat channel
Cw_vbl vbl vss 24.55f  $ 106.54 fF in the flat channel
Cw_vbn vbn vss 1.71f  $ 866.47 fF in the flat channel
Cw_vint vint vss 2.15f  $ 30.34 fF in the flat channel
Cw_vr vr vss 6.18f  $ 17.57 fF in the flat channel
Cw_vref vref vss 33.74f  $ 36.85 fF in the flat channel
.ends ifc_channel
