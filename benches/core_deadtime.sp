Dead time of ifc_core alone at full scale

.param t_en = 20n
.param t_stop = 2.6u

* static trip run first, then the run at full scale
* The trip run forces the node through 1 Ohm along a ramp of 80 mV around vref, which spans the
* comparator offsets of 30 mismatch samples, at 30 mV per 2.6 us so that the comparator's own lag
* moves the trip by about 0.05 mV. vr follows the ramp to keep the reset inert after the firing.
* The trip is read on the ramp source, because the reset gate's edge kicks the node by about
* 0.2 mV through the switch's overlap and 1 Ohm just as fire rises.
.param trip_run = 1
.param trip_span = 80m
.param t_ramp = 6.93u
.param v_high = {v_ref + trip_span / 2}
.param v_low = {v_ref - trip_span / 2}
.param r_force = {trip_run ? 1 : 1e15}
.param i_col = {trip_run ? 0 : i_fs}
.param vr_start = {trip_run ? v_high : v_r}
.param vr_end = {trip_run ? v_low : v_r}

* supply
Vdd vdd 0 {vdd}

* node discharged by the full-scale current, or forced along the trip ramp
Icol vint 0 {i_col}
Vforce force 0 pwl(0 {v_high} {t_ramp} {v_low})
Rforce force vint {r_force}

* references through their source impedance, vref decoupled as in the channel
Vr_src vr_s 0 pwl(0 {vr_start} {t_ramp} {vr_end})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(force) v(vint) v(vr) v(xdut.rst_gate) v(vdd) v(fire) v(vref)

* find the static trip on the forced ramp
tran 20p 6.93u 0 2n
wrdata core_trip.dat v(force) v(fire) v(vref) v(vdd)

* release the node and run at full scale
alterparam trip_run = 0
reset
tran 20p 2.6u 0 2n
wrdata core_full.dat v(vint) v(vr) v(xdut.rst_gate) v(vdd)
.endc
.end
