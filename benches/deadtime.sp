Dead time at full and half scale

.param t_en = 20n
.param cal_level = 0
.param t_col = 50n
.param scale_col = 1
.param i_col = {i_fs * scale_col}
.include benches/lib/harness.inc

* spare core for the static trip, on its own supply and bias
* Its node is ramped down 30 mV over the full-scale run, over 200 times slower than full scale, so its
* own lag moves the trip by under 0.05 mV. A DC sweep is not used because the operating point
* through the one-shot's flip does not converge at ff. vr is tied to the node to keep the reset inert.
* The spare core is enabled by the channel's ana_en, because with its enable tied high the operating
* point could leave its latch metastable and fire it once at the start of the run.
Vdd_t vdd_t 0 {vdd}
Ibias_t vdd_t ibias_t {i_fs}
Ribias_t ibias_t 0 1g
Cibias_t ibias_t 0 0.5p
Vbl_t vbl_t 0 {v_bl}
Xical_t vdd_t 0 ibias_t vbn_t vbl_t vbl_t 0 nref_t nref_t ifc_ical
Xbias_t vdd_t 0 vbn_t vdd_t tail_ota_t tail_cmp_t i_inv_t i_dly_t i_kp_t ifc_bias
Vota_t tail_ota_t 0 0
Vkp_t i_kp_t 0 {vdd}
Vsweep vint_t 0 pwl(0 {v_ref + 15m} 6.5u {v_ref - 15m})
Vref_t vref_t 0 {v_ref}
Xcore_t vdd_t 0 vint_t vref_t vint_t ana_en tail_cmp_t i_inv_t i_dly_t fire_t ifc_core
Cfire_t fire_t 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run at full scale with the trip ramp
save v(xdut.vint) v(vr) v(xdut.xcore.rst_gate) v(vdd) v(vint_t) v(fire_t) v(vref_t) v(vdd_t)
tran 20p 6.5u 0 2n
wrdata deadtime_full.dat v(xdut.vint) v(vr) v(xdut.xcore.rst_gate) v(vdd)
wrdata deadtime_trip.dat v(vint_t) v(fire_t) v(vref_t) v(vdd_t)

* run again at half scale
alterparam scale_col = 0.5
reset
tran 20p 9u 0 2n
wrdata deadtime_half.dat v(xdut.vint) v(vr) v(xdut.xcore.rst_gate) v(vdd)
.endc
.end
