Integrating-node leakage under mismatch

* supply and references
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
XCvbl vbl 0 cap_cmim w=30u l=30u
Vr_src vr_s 0 {v_r}
Rr_src vr_s vr 200

* bias current, with the pin's own leakage and capacitance
Ibias vdd ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* enabled, I_cal steered off the bitline
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100
Vcal_src cal_s 0 0
Rcal_src cal_s cal 100

* bitline with no cell current
Cbl bl 0 500f

* blocks under test, the integrator from its own file because it is a part of ifc_core
.include cells/ifc_integrator.spice
Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Xinput vdd 0 bl vint vbl ana_en tail_ota i_kp bl ifc_input
Xint vdd 0 vint vr rst_gate ifc_integrator

* reset switch off, its gate at vdd as between resets
Vrst_src rst_s 0 {vdd}
Rrst_src rst_s rst_gate 100

* comparator tail and one-shot sink held at their working levels
Vcmp_load tail_cmp 0 0.9
Vinv_load i_inv 0 {vdd - 0.4}
Vdly_load i_dly 0 {vdd - 0.4}

* top wiring, as in the channel
Cw_vbn vbn 0 2.33f
Cw_bl bl 0 31.75f

* integrating node held from vref + 30 mV to vr
* A DC sweep gives the settled current at every level at once, free of the bitline
* loop's ringing after enable that makes the leak transient long.
.param v_low = {v_ref + 0.03}
.param v_span = {v_r - v_ref - 0.03}
Vfrac frac 0 0
Ehold vint_held 0 vol='v_low + V(frac) * v_span'
Vhold vint vint_held 0

.control
set num_threads=1
dc vfrac 0 1 0.02
set wr_singlescale
set wr_vecnames
wrdata leak_mc.dat v(vint) i(vhold)
.endc
.end
