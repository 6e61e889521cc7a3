* Bias mirrors

* NMOS mirror unit on vbn, 1 uA
* 10 um segments like the I_cal units, because shorter segments drifted from them
* by 3% over the corners, and 4.6 um wide, close to their 4 um width.
.subckt ifc_bias_unit d g s b
XMs1 s g n1 b sg13_lv_nmos w=4.6u l=10u ng=1 as=1.56p ad=0.83p ps=9.88u pd=0.36u $ source end, contacted
XMs2 n1 g n2 b sg13_lv_nmos w=4.6u l=10u ng=1 as=0.83p ad=0.83p ps=0.36u pd=0.36u $ inner segment, its diffusions left unconnected
XMs3 d g n2 b sg13_lv_nmos w=4.6u l=10u ng=1 as=0.83p ad=1.56p ps=0.36u pd=9.88u $ drain end, contacted
.ends ifc_bias_unit

* NMOS output sink, 1 uA from the local diode nbn
.subckt ifc_bias_sink d g s b
XMs1 d g s b sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same segment as the local diode, 0.5 uA
XMs2 d g s b sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second segment beside it
.ends ifc_bias_sink

* PMOS mirror unit, 1 uA, 10u wide as two 1u segments
* Two segments hold the comparator tail within 3% of the diode at 0.14 V across it (slow).
.subckt ifc_bias_punit d g s b
XMs1 n1 g s b sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=1.9p ps=20.68u pd=0.38u $ source half
XMs2 d g n1 b sg13_lv_pmos w=10u l=1u ng=1 as=1.9p ad=3.4p ps=0.38u pd=20.68u $ drain half
.ends ifc_bias_punit

* PMOS diode and feed unit, two strings of three 7.3u/1u segments
* 2.2 times the gate of an output unit at nearly its W/L, because the diode's own
* mismatch reaches every branch. The strings are 7.3 um wide rather than 7.5 um, which
* lifts the outputs by 2.7% and centres the comparator tail between -1.4% at slow, with
* 0.14 V across it, and +1.1% at fast.
.subckt ifc_bias_pdiode d g s b
XMa1 na1 g s b sg13_lv_pmos w=7.3u l=1u ng=1 as=2.48p ad=1.39p ps=15.28u pd=0.38u $ source end of the first string
XMa2 na2 g na1 b sg13_lv_pmos w=7.3u l=1u ng=1 as=1.39p ad=1.39p ps=0.38u pd=0.38u $ inner segment
XMa3 d g na2 b sg13_lv_pmos w=7.3u l=1u ng=1 as=1.39p ad=2.48p ps=0.38u pd=15.28u $ drain end
XMb1 nb1 g s b sg13_lv_pmos w=7.3u l=1u ng=1 as=2.48p ad=1.39p ps=15.28u pd=0.38u $ source end of the second string
XMb2 nb2 g nb1 b sg13_lv_pmos w=7.3u l=1u ng=1 as=1.39p ad=1.39p ps=0.38u pd=0.38u $ inner segment
XMb3 d g nb2 b sg13_lv_pmos w=7.3u l=1u ng=1 as=1.39p ad=2.48p ps=0.38u pd=15.28u $ drain end
.ends ifc_bias_pdiode

.subckt ifc_bias vdd vss vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp

* enable inverse
XMinvn en_b ana_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinvp en_b ana_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter

* reference leg, 1 uA, always on
* This is the only gate on vbn, so that eight columns add little to the I_cal loop.
* Its drain is held by a cascode with its own bias, because ana_en kicks vbp and a
* leg on vbn that moves its drain kicks the 50 pF node and the loop.
XMref nref vbn vss vss ifc_bias_unit $ one unit from vbn
XMp0 vbp vbp vdd vdd ifc_bias_pdiode $ PMOS diode
XMcas vbp vcas nref vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode at 1 uA and at the density of XMcrep, holds nref at 0.28 to 0.29 V

* cascode bias, always on from vdd, so that nothing in the block is self-biased
XMcsrc1 vcas_1 vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.05p ps=1.28u pd=0.36u $ 0.35 to 0.65 uA over the corners, 0.3u/20u as two segments
XMcsrc2 vcas vss vcas_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.05p ad=0.1p ps=0.36u pd=1.28u $ segment of XMcsrc1, same width on one gate
XMcrep vcas vcas ncas vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of the cascode at half its W/L
XMcdio ncas ncas vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one local segment, puts ncas near nbn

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

* end dummies of the PMOS rows
XMpdum1 vdd vbpo vdd vdd ifc_bias_punit $ end dummy, source and drain on vdd
XMpdum2 vdd vbpo vdd vdd ifc_bias_punit $ end dummy
XMpdum3 vdd vbpo vdd vdd ifc_bias_punit $ end dummy
XMpdum4 vdd vbpo vdd vdd ifc_bias_punit $ end dummy

* local NMOS diode, 1 uA from its own PMOS unit, always on
* The diode stands under a replica of the sink switches, which gives their gates
* vcasn, so that every sink and the diode work at the same drain voltage (nbn).
XMfeed vcasn vbp vdd vdd ifc_bias_pdiode $ copy of the PMOS diode
XMnrep vcasn vcasn nbn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of the sink switches at their 1 uA
XMnd1 nbn nbn vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ local diode segment at 0.5 uA, 2 um wide to keep it near moderate inversion
XMnd2 nbn nbn vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second diode segment

* comparator inverter load sink, 1 uA, steered to vdd while disabled
XMinv ninv nbn vss vss ifc_bias_sink $ 1 uA from nbn
XMinvsw i_inv vcasn ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode to the comparator, cut off while XMinvdump lifts ninv
XMinvdump vdd en_b ninv vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps the sink on

* one-shot delay sink, 1 uA, its own branch so that the delay never moves the inverter load
XMdly ndly nbn vss vss ifc_bias_sink $ 1 uA from nbn
XMdlysw i_dly vcasn ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode to the one-shot, cut off while XMdlydump lifts ndly
XMdlydump vdd en_b ndly vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steering switch to vdd, keeps the sink on

* keeper sink, 100 nA, always on
* Five diode segments in series against two in parallel give a tenth, because a
* narrower segment drifts by 20% over the corners. The keeper's segments are 2%
* wider, since the stack misses the drain-induced lowering that the diode sees.
XMkp1 kp1 nbn vss vss sg13_lv_nmos w=2.04u l=10u ng=1 as=0.69p ad=0.69p ps=4.76u pd=4.76u $ source end of the keeper stack
XMkp2 kp2 nbn kp1 vss sg13_lv_nmos w=2.04u l=10u ng=1 as=0.69p ad=0.69p ps=4.76u pd=4.76u $ keeper stack
XMkp3 kp3 nbn kp2 vss sg13_lv_nmos w=2.04u l=10u ng=1 as=0.69p ad=0.69p ps=4.76u pd=4.76u $ keeper stack
XMkp4 kp4 nbn kp3 vss sg13_lv_nmos w=2.04u l=10u ng=1 as=0.69p ad=0.69p ps=4.76u pd=4.76u $ keeper stack
XMkp5 nkp nbn kp4 vss sg13_lv_nmos w=2.04u l=10u ng=1 as=0.69p ad=0.69p ps=4.76u pd=4.76u $ drain end of the keeper stack
XMkpc i_kp vcasn nkp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, same device as the sink switches

* end dummies of the NMOS segments
XMndum1 vss vss vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ end dummy
XMndum2 vss vss vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ end dummy
.ends ifc_bias
