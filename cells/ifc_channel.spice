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
* Each value is the top cell's own wiring on that net, to ground and to every other net, from
* Magic's extraction (capacitance only) of the channel drawn by layout/ifc_channel.tcl. The blocks'
* own wiring comes with their extracted netlists.
Cw_vbn vbn vss 1.8f  $ strap straight across from the mirror to the bias block, 16 um of metal3
Cw_nref nref vss 0.95f  $ jumper at the mirror's edge that joins the amplifier's input to nref
Cw_bl bl vss 35.6f  $ mirror's edge to the left trunk, under the input stage and up beside it to its bl and bl_sense pins
Cw_vint vint vss 1.8f  $ input stage's edge straight across to the core's lane, 11 um of metal3 and 13 um of metal4
Cw_tail_ota tail_ota vss 16.0f  $ bias block's top edge, along the track under the input stage, up the left trunk
Cw_i_kp i_kp vss 15.7f  $ the same route as tail_ota, to the top of the input stage's left edge
Cw_tail_cmp tail_cmp vss 23.2f  $ bias block's right edge, up the right trunk, over the blocks and down into the core
Cw_i_inv i_inv vss 24.2f  $ the same route as tail_cmp
Cw_i_dly i_dly vss 21.8f  $ the same route as tail_cmp
Cw_ana_en ana_en vss 54.1f  $ bottom pin up the left trunk to the input stage, over the blocks to the core and down the right trunk to the bias block
Cw_vref vref vss 31.3f  $ right pin to the core's lane and down the right trunk to the decoupling capacitor
Cw_vbl vbl vss 26.4f  $ bottom pin up the left trunk to the mirror, the input stage and the series resistor
Cw_ibias ibias vss 15.6f  $ bottom pin up the left trunk to the mirror
Cw_cal cal vss 18.9f  $ bottom pin up the left trunk to the mirror
Cw_fire fire vss 7.8f  $ core's lane up to its track and out to the right pin
Cw_vr vr vss 7.1f  $ core's vr stack up to its track and out to the right pin
.ends ifc_channel
