Dead time of ifc_core alone at full scale

.param t_en = 20n
.param t_stop = 2.6u

* supply
Vdd vdd 0 {vdd}

* node discharged by the full-scale current
Icol vint 0 {i_fs}

* references through their source impedance, vref decoupled as in the channel
Vr_src vr_s 0 {v_r}
Rr_src vr_s vr 200
Vref_src vref_s 0 {v_ref}
Rref_src vref_s vref 2k
XCvref vref 0 cap_cmim w=30u l=30u

* bias currents as ifc_bias delivers them
Itail vdd tail_cmp 25u
Iinv i_inv 0 1u
Idly i_dly 0 1u

* enable, 100 Ohm and 0.2 ns edge
Ven_src en_s 0 pwl(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
Ren_src en_s ana_en 100

Xdut vdd 0 vint vref vr ana_en tail_cmp i_inv i_dly fire ifc_core
Cfire fire 0 5f

* spare core for the static trip, on its own supply and bias
* Its node is ramped down 30 mV over the run, about 100 times slower than full scale.
* vr is tied to the node to keep the reset inert. It is enabled with the main core, because
* an enable tied high can leave its latch metastable at the operating point.
Vdd_t vdd_t 0 {vdd}
Vsweep vint_t 0 pwl(0 {v_ref + 15m} {t_stop} {v_ref - 15m})
Vref_t vref_t 0 {v_ref}
Itail_t vdd_t tail_cmp_t 25u
Iinv_t i_inv_t 0 1u
Idly_t i_dly_t 0 1u
Xcore_t vdd_t 0 vint_t vref_t vint_t ana_en tail_cmp_t i_inv_t i_dly_t fire_t ifc_core
Cfire_t fire_t 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(vr) v(xdut.rst_gate) v(vdd) v(vint_t) v(fire_t) v(vref_t) v(vdd_t)
tran 20p 2.6u 0 0.5n
wrdata core_full.dat v(vint) v(vr) v(xdut.rst_gate) v(vdd)
wrdata core_trip.dat v(vint_t) v(fire_t) v(vref_t) v(vdd_t)
.endc
.end
