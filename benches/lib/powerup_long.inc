* Channel from a supply ramp through CAL, for the powerup_long records
* The deck sets t_ramp (supply ramp), t_en (ana_en and cal rise) and t_stop.

* supply and references ramp up together from 0 V in t_ramp
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vbl_src vbl_s 0 pwl(0 0 {t_ramp} {v_bl})
Rbl_src vbl_s vbl 2k
Vref_src vref_s 0 pwl(0 0 {t_ramp} {v_ref})
Rref_src vref_s vref 2k
Vr_src vr_s 0 pwl(0 0 {t_ramp} {v_r})
Rr_src vr_s vr 200

* bias current follows the supply, with the pin's own leakage and capacitance
Ibias vdd ibias pwl(0 0 {t_ramp} {i_fs})
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* bitline with no cell current, as in calibration
Cbl bl 0 500f

* ana_en and cal held high from 1 us after the ramp, past the controller's CAL
* The bench counts the firings itself, so the settled periods after the 271st come from the same run.
Ven_src en_s 0 pwl(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
Ren_src en_s ana_en 100
Rcal_src en_s cal 100

.include cells/ifc_channel.spice
Xdut vdd 0 bl ibias vbl vref vr ana_en cal fire ifc_channel
Cfire fire 0 5f

* every node starts at 0 V
.tran 0.1n {t_stop} 0 5n uic
