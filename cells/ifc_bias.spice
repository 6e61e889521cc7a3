* Bias mirrors

* NMOS mirror unit, 1 uA from vbn at the reference's drain level
* 10 um segments like the I_cal units, because shorter segments drifted from them
* by 3% over the corners, and 4.6 um wide, close to their 4 um width.
.subckt ifc_bias_unit d g s b
XMs1 s g n1 b sg13_lv_nmos w=4.6u l=10u ng=1 as=1.56p ad=0.83p ps=9.88u pd=0.36u $ source end, contacted
XMs2 n1 g n2 b sg13_lv_nmos w=4.6u l=10u ng=1 as=0.83p ad=0.83p ps=0.36u pd=0.36u $ inner segment, its diffusions left unconnected
XMs3 d g n2 b sg13_lv_nmos w=4.6u l=10u ng=1 as=0.83p ad=1.56p ps=0.36u pd=9.88u $ drain end, contacted
.ends ifc_bias_unit

* NMOS output sink, 1 uA from vbn
* 2% narrower than the unit, because its drain sits 0.15 to 0.6 V above the reference's.
.subckt ifc_bias_sink d g s b
XMs1 s g n1 b sg13_lv_nmos w=4.5u l=10u ng=1 as=1.53p ad=0.81p ps=9.68u pd=0.36u $ source end, contacted
XMs2 n1 g n2 b sg13_lv_nmos w=4.5u l=10u ng=1 as=0.81p ad=0.81p ps=0.36u pd=0.36u $ inner segment
XMs3 d g n2 b sg13_lv_nmos w=4.5u l=10u ng=1 as=0.81p ad=1.53p ps=0.36u pd=9.68u $ drain end, contacted
.ends ifc_bias_sink

* PMOS mirror unit, 1 uA, 10u wide as two 1u segments
* Two segments hold the comparator tail within 3% of the diode at 0.14 V across it (slow).
.subckt ifc_bias_punit d g s b
XMs1 n1 g s b sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=1.9p ps=20.68u pd=0.38u $ source half
XMs2 d g n1 b sg13_lv_pmos w=10u l=1u ng=1 as=1.9p ad=3.4p ps=0.38u pd=20.68u $ drain half
.ends ifc_bias_punit

.subckt ifc_bias vdd vss vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp

* enable inverse
XMinvn en_b ana_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinvp en_b ana_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter

* reference leg, 2 uA, always on
* Every device on vbn keeps its drain voltage when ana_en moves. A switched leg on
* vbn kicks the 50 pF node by several mV, and the I_cal loop takes tens of us to recover.
XMnref1 nref vbn vss vss ifc_bias_unit $ half of the 2 uA reference
XMnref2 nref vbn vss vss ifc_bias_unit $ half of the 2 uA reference
XMp0a vbp vbp vdd vdd ifc_bias_punit $ PMOS diode, half of it
XMp0b vbp vbp vdd vdd ifc_bias_punit $ PMOS diode, half of it

* reference cascode
* The cascode holds nref at the unit diode's Vgs, so the reference no longer follows vdd
* through vbp. Without it the PMOS outputs spread by another 2% over the corners.
XMcas vbp vcas nref vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode at 2 uA, Vds at least 0.25 V at slow
XMcrep vcas vcas ncas vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the cascode at a quarter of its W/L
XMcdio ncas ncas vss vss ifc_bias_unit $ unit diode, sets nref near vbn
XMcsrc1 vcas_1 vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.05p ps=1.28u pd=0.36u $ about 0.5 uA from vdd, 0.3u/20u as two segments, starts the cascode at power-up
XMcsrc2 vcas vss vcas_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.05p ad=0.1p ps=0.36u pd=1.28u $ segment of XMcsrc1, same width on one gate

* PMOS output gates, switched
XMtgn vbpo ana_en vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, carries no DC current
XMtgp vbpo en_b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate
XMpu vbpo ana_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the output gates at vdd while disabled

* OTA tail, 1 uA
XMota tail_ota vbpo vdd vdd ifc_bias_punit $ one PMOS unit

* comparator tail, 25 uA
XMcmp1 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the 25 uA tail
XMcmp2 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp3 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp4 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp5 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp6 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp7 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp8 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp9 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp10 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp11 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp12 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp13 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp14 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp15 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp16 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp17 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp18 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp19 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp20 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp21 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp22 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp23 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp24 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail
XMcmp25 tail_cmp vbpo vdd vdd ifc_bias_punit $ PMOS unit of the tail

* end dummies of the PMOS row
XMpdum1 vdd vdd vdd vdd ifc_bias_punit $ end dummy
XMpdum2 vdd vdd vdd vdd ifc_bias_punit $ end dummy

* comparator inverter load sink, 1 uA, steered to vdd while disabled
XMinv ninv vbn vss vss ifc_bias_sink $ 1 uA from vbn
XMinvsw i_inv ana_en ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to the comparator
XMinvdump vdd en_b ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps ninv high

* one-shot delay sink, 1 uA, its own branch so that the delay never moves the inverter load
XMdly ndly vbn vss vss ifc_bias_sink $ 1 uA from vbn
XMdlysw i_dly ana_en ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to the one-shot
XMdlydump vdd en_b ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps ndly high

* keeper sink, 100 nA, always on
* Ten units in series give a tenth of the unit current at every corner.
XMkp1 kp1 vbn vss vss ifc_bias_unit $ source end of the keeper stack
XMkp2 kp2 vbn kp1 vss ifc_bias_unit $ keeper stack
XMkp3 kp3 vbn kp2 vss ifc_bias_unit $ keeper stack
XMkp4 kp4 vbn kp3 vss ifc_bias_unit $ keeper stack
XMkp5 kp5 vbn kp4 vss ifc_bias_unit $ keeper stack
XMkp6 kp6 vbn kp5 vss ifc_bias_unit $ keeper stack
XMkp7 kp7 vbn kp6 vss ifc_bias_unit $ keeper stack
XMkp8 kp8 vbn kp7 vss ifc_bias_unit $ keeper stack
XMkp9 kp9 vbn kp8 vss ifc_bias_unit $ keeper stack
XMkp10 i_kp vbn kp9 vss ifc_bias_unit $ drain end of the keeper stack

* end dummies of the NMOS array
XMndum1 vss vss vss vss ifc_bias_unit $ end dummy
XMndum2 vss vss vss vss ifc_bias_unit $ end dummy
.ends ifc_bias
