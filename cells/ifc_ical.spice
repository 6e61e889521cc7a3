* Calibration current mirror

* mirror unit, 4u/100u as ten 4u/10u segments on one gate
* Each segment stays inside the model's fitted length, and the stack carries the
* channel's transit delay that a single 100 um device would leave out.
.subckt ifc_ical_unit d g s b
XMs1 s g n1 b sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=0.72p ps=8.68u pd=0.36u $ source end, contacted
XMs2 n1 g n2 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ inner segments share 0.18 um of uncontacted diffusion
XMs3 n2 g n3 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs4 n3 g n4 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs5 n4 g n5 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs6 n5 g n6 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs7 n6 g n7 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs8 n7 g n8 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs9 n8 g n9 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=0.72p ps=0.36u pd=0.36u $ segment of the unit, same width on one gate
XMs10 d g n9 b sg13_lv_nmos w=4u l=10u ng=1 as=0.72p ad=1.36p ps=0.36u pd=8.68u $ drain end, contacted
.ends ifc_ical_unit

* mirror, diode leg and output switches
.subckt ifc_ical_mirror vdd vss ibias vbn nref bl cal vbl

* diode leg: ibias -> common-gate PMOS -> replica switch -> diode units
* The amplifier closes the diode loop and drives vbn, so the gate leakage of
* about 50 pF of thin-oxide gates (up to 7 nA at fast and 85 C) never comes out of ibias.
XMcg nref vss ibias ibias sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hides the pin's 0.5 pF from the loop, own n-well on ibias, Vsd about 0.15 V
XMrep nref vdd ndiode vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of the cal switch, same drop at 1 uA

* diode units, 4 x 4u/100u = 1600 um2, gm/I about 10
XMd1 ndiode vbn vss vss ifc_ical_unit $ unit of the mirror, area for 0.14% pair sigma
XMd2 ndiode vbn vss vss ifc_ical_unit $ unit of the mirror
XMd3 ndiode vbn vss vss ifc_ical_unit $ unit of the mirror
XMd4 ndiode vbn vss vss ifc_ical_unit $ unit of the mirror

* output units, placed common-centroid with the diode units (rows D O O D / O D D O)
XMo1 nout vbn vss vss ifc_ical_unit $ unit of the mirror
XMo2 nout vbn vss vss ifc_ical_unit $ unit of the mirror
XMo3 nout vbn vss vss ifc_ical_unit $ unit of the mirror
XMo4 nout vbn vss vss ifc_ical_unit $ unit of the mirror

* dummy units at both ends of each row, all terminals on vss
XMdum1 vss vss vss vss ifc_ical_unit $ end dummy
XMdum2 vss vss vss vss ifc_ical_unit $ end dummy
XMdum3 vss vss vss vss ifc_ical_unit $ end dummy
XMdum4 vss vss vss vss ifc_ical_unit $ end dummy

* output steering
XMcal nout cal bl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cal switch, drop matched by the replica
XMsteer nout cal_b nsteer vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steers I_cal into nsteer while cal is low, same size as XMcal

* cal inverse
XMcip cal_b cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMcin cal_b cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum inverter

* steering node held near vbl
* A follower sources I_cal at a replica's Vgs above vbl, so the output units' drain stays near
* its calibrating level instead of swinging to vdd on every cal edge and kicking vbn.
XMsk1 nsk1 vbn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ replica current from vbn, 1u/40u as four segments, about 0.15 uA
XMsk1b nsk1b vbn nsk1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMsk1, same width on one gate
XMsk1c nsk1c vbn nsk1b vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMsk1, same width on one gate
XMsk1d vsp vbn nsk1c vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ segment of XMsk1, same width on one gate
XMspd vsp vsp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS diode of the replica current
XMspm nsg vsp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors it into the replica diode
XMsr nsg nsg vbl vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica diode on vbl, its 0.15 uA into vbl does not switch with cal
XMsf vdd nsg nsteer vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ follower, width set so that nout sits within 1 mV of its calibrating level at typ and fast
XMsk2 nsk2 vbn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ bleed current that keeps the follower on while cal is high, matched to XMsk1
XMsk2b nsk2b vbn nsk2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMsk2, same width on one gate
XMsk2c nsk2c vbn nsk2b vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.18p ps=0.36u pd=0.36u $ segment of XMsk2, same width on one gate
XMsk2d nsteer vbn nsk2c vss sg13_lv_nmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ segment of XMsk2, same width on one gate

* loop zero on nref
* vbn integrates the amplifier's current on about 30 pF, so nref must look resistive near
* crossover. The stacked units reach f_T near 100 kHz at fast, and their distributed
* channel adds phase lag above it, so the crossover is held at 30 to 60 kHz. The zero sits
* near 10 kHz, a third of the lowest crossover, which is found with slow devices and
* best-case passives. A bank with about 3.5 times this vbn load keeps the same crossover
* and zero when the amplifier's pair and load mirror carry 3.5 times the current (seven
* instances of each device for every two here), or when Rz is raised and Cz lowered by 3.5.
XRz1 nref nrz vss rhigh w=0.5u l=138u $ half of about 825 kOhm, sets the crossover with the amplifier's gm
XRz2 nrz nz vss rhigh w=0.5u l=138u $ second half, in series so that each segment fits beside the array
* XCz is four equal plates in parallel, because the kit allows at most 5,625 um2 in one MIM device.
XCz1 nz vss cap_cmim w=56.5u l=56.5u $ quarter of about 20 pF, zero near 10 kHz, far above the 0.3 pF left on nref
XCz2 nz vss cap_cmim w=56.5u l=56.5u $ quarter of the zero cap
XCz3 nz vss cap_cmim w=56.5u l=56.5u $ quarter of the zero cap
XCz4 nz vss cap_cmim w=56.5u l=56.5u $ quarter of the zero cap
.ends ifc_ical_mirror

* diode amplifier
* It drives vbn until nref sits at vbl, so the diode units see the output's Vds.
* Pseudo-differential pair with sources on vss, because inputs at 0.25 V leave no room for a tail.
.subckt ifc_ical_amp vdd vss vbl nref vbn
XMa pa_n vbl vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.36p ps=4.68u pd=0.36u $ 2u/20u as two segments, about 0.15 uA at 0.25 V gate, 40 um2 keeps the offset near 1 mV
XMa2 vbn vbl pa_n vss sg13_lv_nmos w=2u l=10u ng=1 as=0.36p ad=0.68p ps=0.36u pd=4.68u $ segment of XMa, same width on one gate
XMb pb_n nref vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.36p ps=4.68u pd=0.36u $ matched to XMa, small gate to keep nref light
XMb2 vpa nref pb_n vss sg13_lv_nmos w=2u l=10u ng=1 as=0.36p ad=0.68p ps=0.36u pd=4.68u $ segment of XMb, same width on one gate
XMpa pa_mid vpa vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ mirror load, 1u/20u as two segments, long for low Early offset
XMpa2 vbn vpa pa_mid vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ drain-side segment of the load
XMpb pb_mid vpa vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.18p ps=2.68u pd=0.36u $ mirror load diode, matched to XMpa
XMpb2 vpa vpa pb_mid vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.18p ad=0.34p ps=0.36u pd=2.68u $ drain-side segment of the diode
.ends ifc_ical_amp

* mirror with its diode amplifier
* The amplifier's input (sense) leaves the block apart from nref, and the level above joins them.
* That is the loop's only break point outside the drawn block, where the loop bench opens it.
.subckt ifc_ical vdd vss ibias vbn vbl bl cal nref sense
Xmirror vdd vss ibias vbn nref bl cal vbl ifc_ical_mirror
Xamp vdd vss vbl sense vbn ifc_ical_amp
.ends ifc_ical
