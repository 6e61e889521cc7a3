* Bitline input stage

* error amplifier
* inp on the diode side is the non-inverting input, inn the inverting one.
* Every device is a series pair on one gate, for the gain of a long channel.
.subckt ifc_input_ota vdd vss inp inn out tail
XMinp pd_mid inp tail vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ source-side half of the input pair, moderate inversion so Vsg leaves the tail its headroom at slow
XMinpc dm inp pd_mid vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.84p ps=16.7u pd=8.96u $ drain-side half, 16 times the W/L of XMinp, two 8u fingers
XMinn pn_mid inn tail vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XMinp
XMinnc out inn pn_mid vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.84p ps=16.7u pd=8.96u $ matched to XMinpc
XMld ld_mid dm vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ source-side half of the load mirror
XMldc dm dm ld_mid vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ drain-side half, 32 times the W/L of XMld
XMlo lo_mid dm vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XMld
XMloc out dm lo_mid vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ matched to XMldc
.ends ifc_input_ota

* cascode, compensation, keeper and gate pre-bias
.subckt ifc_input_stage vdd vss bl vint vbl gate ana_en i_kp

* cascode
* Two devices in series on one gate act as one long channel. A single device tops out at a
* gm/gds near 60 because of its halo implants, whatever its length.
XMcas vint gate cas_mid vss sg13_lv_nmos w=40u l=1u ng=4 as=11.6p ad=9.6p ps=42.3u pd=21.9u $ wide drain-side device, weak inversion up to full scale, shields XMcasb from vint, four 10u fingers
XMcasb cas_mid gate bl vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ source-side device at a quarter of the W/L of XMcas, gm/gds of the pair above 320 at every corner

* compensation
XCc gate vss cap_cmim w=65u l=65u $ 6.3 pF sets the dominant pole on the gate for 55 degrees at 2% and 85 C

* keeper current mirror from the 100 nA i_kp sink
XMkd i_kp i_kp vdd vdd sg13_lv_pmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ diode for i_kp, about ten times the W/L of the keeper devices
XMkr kr_s1 i_kp vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ keeper return into vint, 4u/30u as three 4u/10u segments, 120 um2 for 0.1 nA mismatch
XMkr2 kr_s2 i_kp kr_s1 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of XMkr, same width on one gate
XMkr3 vint i_kp kr_s2 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ segment of XMkr, same width on one gate
XMkm km_s1 i_kp vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ matched to XMkr, feeds the NMOS keeper diode
XMkm2 km_s2 i_kp km_s1 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of XMkm, same width on one gate
XMkm3 kn_top i_kp km_s2 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ segment of XMkm, same width on one gate
XMks ks_s1 kn_top kn_g vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ diode that biases XMkc, 1u/20u as two segments, long so it saturates at its own Vgs
XMks2 kn_top kn_top ks_s1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ segment of XMks, same width on one gate
XMnd nd_s1 kn_g vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ keeper diode, 4u/30u as three segments, 120 um2 for 0.1 nA mismatch
XMnd2 nd_s2 kn_g nd_s1 vss sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of XMnd, same width on one gate
XMnd3 kn_g kn_g nd_s2 vss sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ segment of XMnd, same width on one gate
XMkc kc_s1 kn_top kb_mid vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ matched to XMks, holds XMkb's drain at the diode's own drain voltage
XMkc2 bl kn_top kc_s1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ segment of XMkc, same width on one gate
XMkb kb_s1 kn_g vss vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ keeper sink on bl, matched to XMnd
XMkb2 kb_s2 kn_g kb_s1 vss sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of XMkb, same width on one gate
XMkb3 kb_mid kn_g kb_s2 vss sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ segment of XMkb, same width on one gate

* gate pre-bias replica
XMpr pr_s1 i_kp vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ keeper current into the replica
XMpr2 pr_s2 i_kp pr_s1 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of XMpr, same width on one gate
XMpr3 pre i_kp pr_s2 vdd sg13_lv_pmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ segment of XMpr, same width on one gate
XMrep pre pre rep_mid vss sg13_lv_nmos w=40u l=1u ng=4 as=11.6p ad=9.6p ps=42.3u pd=21.9u $ replica of XMcas
XMrepb rep_mid pre vbl vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ replica of XMcasb

* enable inverter
XMeip en_b ana_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, drives two switch gates
XMein en_b ana_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter

* pre-bias switch, closed while ana_en is low
XMsn gate en_b pre vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its off leakage onto the gate is absorbed by the loop
XMsp gate ana_en pre vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the upper end of the gate range at slow
.ends ifc_input_stage

* The OTA's bitline input (bl_sense) leaves the block apart from bl, and the level above joins them.
* That is the loop's only break point outside the drawn block, where the loop bench opens it.
.subckt ifc_input vdd vss bl vint vbl ana_en tail_ota i_kp bl_sense
Xota vdd vss vbl bl_sense gate tail_ota ifc_input_ota
Xstage vdd vss bl vint vbl gate ana_en i_kp ifc_input_stage
.ends ifc_input
