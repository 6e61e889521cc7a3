I_cal gain error with the input stage and its keeper

* supply and references
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
XCvbl vbl 0 cap_cmim w=30u l=30u

* bias current through an ammeter, with the pin's own leakage and capacitance
Vibias_meter vdd ibias_s 0
Ibias ibias_s ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* enabled and calibrating, 100 Ohm source impedance
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100
Vcal_src cal_s 0 {vdd}
Rcal_src cal_s cal 100

* bitline with no cell current
Cbl bl 0 500f

* integrating node held at mid swing, so its source takes the whole bitline current
.param v_int = {(v_ref + v_r) / 2}
Vint_src vint 0 {v_int}

* blocks under test
Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Xinput vdd 0 bl vint vbl ana_en tail_ota i_kp bl ifc_input

* comparator tail and one-shot sink held at their working levels
Vcmp_load tail_cmp 0 0.9
Vinv_load i_inv 0 {vdd - 0.4}
Vdly_load i_dly 0 {vdd - 0.4}

* top wiring, as in the channel
Cw_vbn vbn 0 2.33f
Cw_bl bl 0 31.75f

.control
set num_threads=1
save i(vint_src) i(vibias_meter)
tran 20n 20u
set wr_singlescale
set wr_vecnames
wrdata ical.dat i(vint_src) i(vibias_meter)
.endc
.end
