* Bitline loop gain, opened between bl and the OTA's input

.include cells/ifc_ical.spice
.include cells/ifc_bias.spice

* supply, references and enable
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
Ven_src en_s 0 {vdd}
Ren_src en_s ana_en 100
Vint vint 0 {(v_ref + v_r)/2}

* bias chain from the 1 uA reference
Ibias vdd ibias {i_fs}
Ribias ibias 0 1g
Cibias ibias 0 0.5p
Vcal_src cal_s 0 0
Rcal_src cal_s cal 100
Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias

* loads of the unused bias outputs
Vcmp_sink tail_cmp 0 0.6
Vinv_sink i_inv 0 0.6
Vdly_sink i_dly 0 0.6

* loop under test
* The loop opens between the block's bl and bl_sense pins, which the channel joins. Vz injects
* a voltage in series and Iz a current into bl, one at a time, and the two ratios are combined
* by Middlebrook's rule, so the OTA input's load on bl needs no copy.
Xinput vdd 0 bl vint vbl ana_en tail_ota i_kp bl_sense ifc_input
Vz bl_sense bl dc 0 ac 1
Iz 0 bl dc 0 ac 0

* bitline, with the drawn top's wiring on it as in the channel
* Cw_bl must equal the channel's own Cw_bl, which a test compares.
Cbl bl 0 500f
Cw_bl bl 0 31.75f
Icol bl 0 {i_fs/50}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let i_full = @ibias[dc]
foreach pct 2 5 10 20 50 100
  let i_col = $pct/100*i_full
  alter icol dc = i_col

  * voltage ratio, Vz alone
  alter vz ac = 1
  alter iz ac = 0
  ac dec 20 1 1g
  let tv = -v(bl)/v(bl_sense)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  set voltage_plot = $curplot

  * current ratio, Iz alone, into bl and on through Vz into the OTA's input
  alter vz ac = 0
  alter iz ac = 1
  ac dec 20 1 1g
  let ti = (1 + i(vz))/(-i(vz))
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tv_re = {$voltage_plot}.tv_re
  let tv_im = {$voltage_plot}.tv_im
  wrdata loop_{$pct}.dat tv_re tv_im ti_re ti_im
end
.endc

.end
