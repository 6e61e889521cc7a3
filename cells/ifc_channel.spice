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
Cw_ana_en ana_en vss 46.73f  $ 97.75 fF in the flat channel
Cw_bl bl vss 31.75f  $ 80.69 fF in the flat channel
Cw_cal cal vss 18.81f  $ 44.60 fF in the flat channel
Cw_fire fire vss 6.99f  $ 8.98 fF in the flat channel
Cw_i_dly i_dly vss 25.57f  $ 34.08 fF in the flat channel
Cw_i_inv i_inv vss 29.47f  $ 42.66 fF in the flat channel
Cw_i_kp i_kp vss 7.15f  $ 93.50 fF in the flat channel
Cw_ibias ibias vss 15.47f  $ 38.97 fF in the flat channel
Cw_nref nref vss 0.92f  $ 50.95 fF in the flat channel
Cw_tail_cmp tail_cmp vss 23.55f  $ 62.86 fF in the flat channel
Cw_tail_ota tail_ota vss 8.14f  $ 19.66 fF in the flat channel
Cw_vbl vbl vss 24.36f  $ 107.65 fF in the flat channel
Cw_vbn vbn vss 2.33f  $ 704.70 fF in the flat channel
Cw_vint vint vss 2.15f  $ 30.34 fF in the flat channel
Cw_vr vr vss 6.00f  $ 17.39 fF in the flat channel
Cw_vref vref vss 33.47f  $ 36.59 fF in the flat channel
.ends ifc_channel
