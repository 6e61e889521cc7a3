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

* wire estimates
Cw_vbn vbn vss 20f  $ vbn runs from ifc_ical across ifc_bias, about 200 um beside the 220 um mirror block
Cw_bl bl vss 15f  $ bitline between ifc_ical's output and the input stage, about 150 um
Cw_tail_cmp tail_cmp vss 3f  $ bias line from ifc_bias to ifc_core, about 30 um
Cw_i_inv i_inv vss 3f  $ bias line from ifc_bias to ifc_core, about 30 um
Cw_i_dly i_dly vss 3f  $ bias line from ifc_bias to ifc_core, about 30 um
.ends ifc_channel
