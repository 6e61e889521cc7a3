* Bias mirrors
.subckt ifc_bias vdd vss vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp

* enable inverse
XMinvn en_b ana_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinvp en_b ana_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter

* PMOS reference leg, 2 uA, always on
* Every device on vbn keeps its drain voltage when ana_en moves. A switched leg on
* vbn kicks the 50 pF node by several mV, and the I_cal loop takes tens of us to recover.
* Each long device on vbn is a series stack of 10 um segments on one gate, inside the model's fitted length.
XMnref_a vbp vbn nref_m vss sg13_lv_nmos w=6u l=10u ng=1 as=1.08p ad=2.04p ps=0.36u pd=12.68u $ 2 uA from vbn, two 10 um segments like the I_cal units so that it tracks them
XMnref_b nref_m vbn vss vss sg13_lv_nmos w=6u l=10u ng=1 as=2.04p ad=1.08p ps=12.68u pd=0.36u $ source segment, inner diffusion shared
XMp0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS diode at 2 uA

* PMOS output gates, switched
XMtgn vbpo ana_en vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, carries no DC current
XMtgp vbpo en_b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XMpu vbpo ana_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the output gates at vdd while disabled

* PMOS outputs
XMota tail_ota vbpo vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u $ 1 uA OTA tail
XMcmp tail_cmp vbpo vdd vdd sg13_lv_pmos w=90u l=1u ng=9 as=18.4p ad=15.3p ps=57.6u pd=48.1u $ 25 uA comparator tail, 9 fingers of 10u (wider fingers leave the model), weak inversion for small headroom

* comparator inverter load sink, 1 uA, steered to vdd while disabled
XMinv_a ninv vbn ninv_m vss sg13_lv_nmos w=3.05u l=10u ng=1 as=0.55p ad=1.04p ps=0.36u pd=6.78u $ 1 uA from vbn, two 10 um segments
XMinv_b ninv_m vbn vss vss sg13_lv_nmos w=3.05u l=10u ng=1 as=1.04p ad=0.55p ps=6.78u pd=0.36u $ source segment
XMinvsw i_inv ana_en ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to the comparator
XMinvdump vdd en_b ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps ninv high

* one-shot delay sink, 1 uA, its own branch so that the delay never moves the inverter load
XMdly_a ndly vbn ndly_m vss sg13_lv_nmos w=3.05u l=10u ng=1 as=0.55p ad=1.04p ps=0.36u pd=6.78u $ 1 uA from vbn, two 10 um segments
XMdly_b ndly_m vbn vss vss sg13_lv_nmos w=3.05u l=10u ng=1 as=1.04p ad=0.55p ps=6.78u pd=0.36u $ source segment
XMdlysw i_dly ana_en ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to the one-shot
XMdlydump vdd en_b ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps ndly high

* keeper sink, 100 nA, always on
XMkp_1 i_kp vbn kp_m1 vss sg13_lv_nmos w=1u l=9u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ 100 nA from vbn, 54 um in six segments, stays on while disabled
XMkp_2 kp_m1 vbn kp_m2 vss sg13_lv_nmos w=1u l=9u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMkp_1, same width on one gate
XMkp_3 kp_m2 vbn kp_m3 vss sg13_lv_nmos w=1u l=9u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMkp_1, same width on one gate
XMkp_4 kp_m3 vbn kp_m4 vss sg13_lv_nmos w=1u l=9u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMkp_1, same width on one gate
XMkp_5 kp_m4 vbn kp_m5 vss sg13_lv_nmos w=1u l=9u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMkp_1, same width on one gate
XMkp_6 kp_m5 vbn vss vss sg13_lv_nmos w=1u l=9u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ segment of XMkp_1, same width on one gate

* wire estimates
Cw_vbp vbp vss 2f  $ about 20 um of route inside ifc_bias at roughly 0.1 fF per um
Cw_vbpo vbpo vss 3f  $ about 30 um, vbpo reaches the gates of both tail sources
Cw_ninv ninv vss 1f  $ short node between the source and its two steering switches, about 10 um
Cw_ndly ndly vss 1f  $ short node between the source and its two steering switches, about 10 um
.ends ifc_bias
