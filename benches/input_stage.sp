Cascode gain of ifc_input alone

* supply and enable
Vdd vdd 0 {vdd}
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100

* bias currents as ifc_bias delivers them
Itail vdd tail_ota 1u
Ikp i_kp 0 100n

* vbl through its source impedance and the channel's decoupling
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
XRvbl vbl vbl_decap 0 rppd w=1u l=2.5u
XCvbl vbl_decap 0 cap_cmim w=30u l=30u

* integrating node held, and the reset level it is moved to
Vint vint 0 {v_ref}
Vr_level vr_level 0 {v_r}

* bitline model
Cbl bl 0 500f
Icol bl 0 {i_fs}

Xdut vdd 0 bl vint vbl ana_en tail_ota i_kp bl ifc_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bl) v(vint) v(xdut.gate)

* sweep 2% to 100% of full scale at vint = vref, mid swing and vr
let i_full = @icol[dc]
let i_low = 0.02*i_full
let i_step = 0.02*i_full
let v_low = @vint[dc]
let v_high = @vr_level[dc]
let v_mid = (v_low + v_high)/2
dc icol $&i_low $&i_full $&i_step
wrdata static_vref.dat v(bl) v(vint) v(xdut.gate)
alter vint dc = $&v_mid
dc icol $&i_low $&i_full $&i_step
wrdata static_mid.dat v(bl) v(vint) v(xdut.gate)
alter vint dc = $&v_high
dc icol $&i_low $&i_full $&i_step
wrdata static_vr.dat v(bl) v(vint) v(xdut.gate)
.endc

.end
