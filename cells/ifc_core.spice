* Integrate-and-fire core
.subckt ifc_core vdd vss vint vref vr ana_en tail_cmp i_inv i_dly fire

* enable inverter
XMen_p ana_en_b ana_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XMen_n ana_en_b ana_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic

Xint vdd vss vint vr rst_gate ifc_integrator
Xcmp vdd vss vint vref tail_cmp i_inv ana_en ana_en_b cmp_b ifc_comparator
Xos vdd vss cmp_b ana_en ana_en_b i_dly rst_gate fire ifc_oneshot

* wire estimates
.ends ifc_core
