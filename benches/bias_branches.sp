Bias branch currents of ifc_bias alone

.include cells/ifc_ical.spice

* supply and references
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k

* bias current, with the pin's own leakage and capacitance
Ibias vdd ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* vbn from the real mirror, idle with its output steered away from the bitline
Vcal_src cal 0 0
Vbl_hold bl vbl 0
Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical

* enabled, 100 Ohm source impedance
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100

* outputs held at their levels in the running channel
Vota tail_ota 0 {v_ota}
Vcmp tail_cmp 0 {v_cmp}
Vinv i_inv 0 {v_inv}
Vdly i_dly 0 {v_dly}
Vkp i_kp 0 {v_kp}

Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias

.control
set num_threads=1
save v(vbn) i(vota) i(vcmp) i(vinv) i(vdly) i(vkp)
tran 10n 4u
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(vbn) i(vota) i(vcmp) i(vinv) i(vdly) i(vkp)
.endc
.end
