* Bitline regulation, static and in the running channel

.include cells/ifc_input.spice
.include cells/ifc_ical.spice
.include cells/ifc_bias.spice

* channel runs through the shared harness
.param t_en = 200n
.param cal_level = 0
.param t_col = 200n
.param i_col = {i_fs / 2}
.include benches/lib/harness.inc

* static stage: input stage and its bias with vint forced, on its own supply
Vdd_st vdd_st 0 {vdd}
Vint_s vint_s 0 {v_ref}
Vbl_st_src vbl_st_s 0 {v_bl}
Rbl_st_src vbl_st_s vbl_st 2k
Ven_s_src en_s_s 0 {vdd}
Ren_s_src en_s_s ana_en_s 100
Ibias_s vdd_st ibias_s {i_fs}
Ribias_s ibias_s 0 1g
Cibias_s ibias_s 0 0.5p
Xical_s vdd_st 0 ibias_s vbn_s vbl_st bl_cal_s 0 nref_s nref_s ifc_ical
Vcal_sink_s bl_cal_s 0 {v_bl}
Xbias_s vdd_st 0 vbn_s ana_en_s tail_ota_s tail_cmp_s i_inv_s i_dly_s i_kp_s ifc_bias
Vcmp_sink_s tail_cmp_s 0 0.6
Vinv_sink_s i_inv_s 0 0.6
Vdly_sink_s i_dly_s 0 0.6
Xin_s vdd_st 0 bl_s vint_s vbl_st ana_en_s tail_ota_s i_kp_s bl_s ifc_input
Cbl_s bl_s 0 500f
Icol_s bl_s 0 {i_fs/2}

* Give each operating point more Newton iterations. With the static stage in the same matrix the
* channel's took more than the default 100 at slow, and the transient fallback left the gate uncharged.
.options itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep 2% to 100% of full scale at vint = vref, mid-swing and vr
let i_full = @ibias_s[dc]
let i_low = 0.02*i_full
let i_step = 0.01*i_full
let v_low = @vint_s[dc]
let v_high = @vr_src[dc]
let v_mid = (v_low + v_high)/2
save v(bl_s) v(vint_s) v(xin_s.gate)

* Power the channel down during the static sweeps. At slow its operating point and the static
* stage's together defeat gmin and source stepping at every point of the sweep.
let v_supply = @vdd[dc]
let i_bias = @ibias[dc]
alter vdd dc = 0
alter ibias dc = 0
dc icol_s $&i_low $&i_full $&i_step
wrdata static_vref.dat v(bl_s) v(vint_s) v(xin_s.gate)
alter vint_s dc = $&v_mid
dc icol_s $&i_low $&i_full $&i_step
wrdata static_mid.dat v(bl_s) v(vint_s) v(xin_s.gate)
alter vint_s dc = $&v_high
dc icol_s $&i_low $&i_full $&i_step
wrdata static_vr.dat v(bl_s) v(vint_s) v(xin_s.gate)

* run the channel at 2%, 50% and 100%, powered again, with the static stage powered down
* to keep its Newton iterations out of the transients
alter vdd dc = $&v_supply
alter ibias dc = $&i_bias
alter vdd_st dc = 0
alter ibias_s dc = 0
alter icol_s dc = 0
* The 2% run stops after its second firing, since its period is about 20 us.
delete all
save v(bl) v(fire)
let i_run = 0.02*i_full
alterparam i_col = $&i_run
reset
tran 2n 52u 0 5n
wrdata ripple_2.dat v(bl) v(fire)
let i_run = 0.5*i_full
alterparam i_col = $&i_run
reset
tran 0.5n 7.5u 0 5n
wrdata ripple_50.dat v(bl) v(fire)
let i_run = i_full
alterparam i_col = $&i_run
reset
tran 0.5n 6.5u 0 5n
wrdata ripple_100.dat v(bl) v(fire)
.endc

.end
