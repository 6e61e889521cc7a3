* Reset one-shot
.subckt ifc_oneshot vdd vss cmp_b ana_en ana_en_b i_dly rst_gate fire

* set-dominant latch
* While cmp_b is still low at the end of the delay, q stays high rather than retriggering.
* q = nand(cmp_b, qb)
XMq_p1 q cmp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sets the latch, twice minimum for a faster set from the slow comparator edge
XMq_p2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XMq_n1 q cmp_b q_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, twice minimum
XMq_n2 q_x qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, twice minimum
* qb = nand(q, done_b, ana_en)
XMqb_p1 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
XMqb_p2 qb done_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
XMqb_p3 qb ana_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
XMqb_n1 qb q qb_x1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ three in series
XMqb_n2 qb_x1 done_b qb_x2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ three in series
XMqb_n3 qb_x2 ana_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ three in series

* reset request, nor(q, ana_en_b)
XMg_p1 g_x q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ series pair, fast rise ends the reset
XMg_p2 rst_b ana_en_b g_x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ series pair, fast rise ends the reset
XMg_n1 rst_b q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the buffer and the delay
XMg_n2 rst_b ana_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives the buffer and the delay

* starved delay
* The pull-up of dly is starved from the one-shot's own bias branch, so the pulse width is set by XCdly, the trip of done_b and the source current.
XMdly_dio i_dly i_dly vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ diode for the 1 uA sink, long for matching
XMdly_src dly_x i_dly vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ three times the diode current
XMdly_p dly rst_b dly_x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switch only, current set by the source
XMdly_n dly rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fast discharge re-arms the delay
XMdly_off dly ana_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ known level while disabled
XCdly dly vss cap_cmim w=2.1u l=2.1u  $ 6.9 fF, with about 3 fF of wire and gates it sets a 2.7 ns reset at slow, six time constants of the switch
XMdone_p done_b dly vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XMdone_n done_b dly vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

* reset gate buffer
XMb1_p rst rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ taper, 4x into the last stage
XMb1_n rst rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ taper, 4x into the last stage
XMb2_p rst_gate rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ drives the reset switch gate, about 25 fF
XMb2_n rst_gate rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ drives the reset switch gate, about 25 fF

* fire buffer
XMf1_p fire_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum load on the latch
XMf1_n fire_b q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum load on the latch
XMf2_p fire fire_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5 fF load plus wire
XMf2_n fire fire_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 5 fF load plus wire

* wire estimates
.ends ifc_oneshot
