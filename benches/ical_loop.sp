* I_cal diode amplifier loop gain, broken at the amplifier input

.include cells/ifc_ical.spice
.include cells/ifc_bias.spice

* supply and bitline reference
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
XCvbl vbl 0 cap_cmim w=30u l=30u

* bias current, with the pin's own leakage and capacitance
Ibias vdd ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* enable and calibration, 100 Ohm source impedance
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100
Vcal_src cal_s 0 {vdd}
Rcal_src cal_s cal 100

* bitline held at its regulated level
Vbl_hold bl 0 {v_bl}

* mirror and the bias mirrors on vbn
Xical vdd 0 ibias vbn vbl bl cal nref amp_in ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Cw_vbn vbn 0 2.33f
Cw_nref nref 0 0.92f

* bias outputs held at their working levels
Vota_load tail_ota 0 0.6
Vcmp_load tail_cmp 0 0.9
Vinv_load i_inv 0 {vdd - 0.4}
Vdly_load i_dly 0 {vdd - 0.4}
Vkp_load i_kp 0 0.6

* loop under test
* The loop opens between the block's nref and sense pins, which the channel joins. The amplifier
* input is driven through Cinj, and Lbrk closes the loop at DC only. A second amplifier puts its
* own input on nref, so nref keeps its real load. Its output returns to vbn through Lload, so its
* drain current takes part in the DC balance and none of its signal does.
* Both inductors are 1e15 H because 1e12 H still loaded nref by 3 deg at 0.1 Hz.
Xamp_load vdd 0 vbl nref vbn_load ifc_ical_amp
Lbrk nref amp_in 1e15
Lload vbn_load vbn 1e15
Cinj amp_in inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* calibrating, I_cal on bl
ac dec 20 0.1 100meg
let gain_cal_db = db(-v(nref)/v(amp_in))
let phase_cal_deg = 180/pi*cph(-v(nref)/v(amp_in))

* idle, I_cal steered to vdd
alter vcal_src dc = 0
ac dec 20 0.1 100meg
let gain_idle_db = db(-v(nref)/v(amp_in))
let phase_idle_deg = 180/pi*cph(-v(nref)/v(amp_in))

* write both states on one scale
let gain_cal_db = ac1.gain_cal_db
let phase_cal_deg = ac1.phase_cal_deg

wrdata ical_loop.dat gain_cal_db phase_cal_deg gain_idle_db phase_idle_deg
.endc

.end
