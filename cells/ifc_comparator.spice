* Comparator, PMOS-input preamp and inverter
.subckt ifc_comparator vdd vss vint vref tail_cmp i_inv ana_en ana_en_b cmp_b

* input pair
* Each body is tied to the tail to remove body effect. With vref plus Vsg near 0.93 V at ss, 0 C the tail source keeps about 0.15 V at 1.08 V.
XMin pre vint tail_cmp tail_cmp sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ weak inversion at 12.5 uA for headroom, 0.2 um for less drain load and lag, ng=2 shares the drain
XMref dio vref tail_cmp tail_cmp sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ matches XMin

* mirror load
XMdio dio dio vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum length keeps the preamp gain near 15 and its lag short
XMmir pre dio vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches XMdio

* disabled state
* The tail current is zero while ana_en is low, so the preamp output is held low and the output high.
XMoff pre ana_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, static hold only
XMhold cmp_b ana_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, static hold only

* inverter load bias
* The load's gate is decoupled to vdd, because without it the output edge kicked the gate through
* the load's Cgd against its own swing and added about 0.3 ns at slow.
XMinv_dio i_inv i_inv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ diode for the 1 uA sink, same length as the load so the ratio holds at every corner
XCinv i_inv vdd cap_cmim w=10u l=10u  $ about 150 fF, keeps the load's gate within a few mV during the output edge

* output inverter
* The load is a current source, because a CMOS inverter carries under 1 uA at its trip at ss, 0 C and 1.08 V and lags the preamp by 2 ns there.
XMinvn cmp_b pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ near the mirror's current density, so it trips close to the balanced preamp output
XMinvp cmp_b i_inv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 uA, four times the diode, only drawn while the preamp output is high

* wire estimates
.ends ifc_comparator
