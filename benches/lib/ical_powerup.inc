* I_cal mirror and bias block from a supply ramp, for the ical_powerup benches
* The deck sets t_ramp (supply ramp) and t_en (ana_en and cal rise).

* supply, references and bias current ramp up together from 0 V in t_ramp
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vbl_src vbl_s 0 pwl(0 0 {t_ramp} {v_bl})
Rbl_src vbl_s vbl 2k
XRvbl vbl vbl_decap 0 rppd w=1u l=2.5u
XCvbl vbl_decap 0 cap_cmim w=30u l=30u
Ibias vdd ibias pwl(0 0 {t_ramp} {i_fs})
Ribias ibias 0 1g
Cibias ibias 0 0.5p

* bitline held at vbl, as the input stage holds it
Vbl_hold bl 0 pwl(0 0 {t_ramp} {v_bl})

* ana_en and cal together once the supply is up, 100 Ohm and 0.2 ns edges
Ven_src en_s 0 pwl(0 0 {t_en} 0 {t_en + 0.2n} {vdd})
Ren_src en_s ana_en 100
Rcal_src en_s cal 100

* mirror and bias block, joined as in the channel
Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Cw_vbn vbn 0 2.33f
Cw_nref nref 0 0.92f
Cw_bl bl 0 31.75f

* bias outputs held at their working levels, ramped with the supply
Vota_load tail_ota 0 pwl(0 0 {t_ramp} 0.6)
Vcmp_load tail_cmp 0 pwl(0 0 {t_ramp} 0.9)
Vinv_load i_inv 0 pwl(0 0 {t_ramp} {vdd - 0.4})
Vdly_load i_dly 0 pwl(0 0 {t_ramp} {vdd - 0.4})
Vkp_load i_kp 0 pwl(0 0 {t_ramp} 0.6)
