* Bitline loop gain, broken at the cascode gate

.include cells/ifc_input.spice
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
Xical vdd 0 ibias vbn vbl bl_cal 0 nref nref ifc_ical
Vcal_sink bl_cal 0 {v_bl}
Xbias vdd 0 vbn ana_en tail_ota tail_cmp i_inv i_dly i_kp ifc_bias
Xbias_load vdd 0 vbn ana_en tail_spare tail_cmp_spare i_inv_spare i_dly_spare i_kp_load ifc_bias

* loads of the unused bias outputs
Vcmp_sink tail_cmp 0 0.6
Vinv_sink i_inv 0 0.6
Vdly_sink i_dly 0 0.6
Vspare_sink tail_spare 0 0.6
Vcmp_spare tail_cmp_spare 0 0.6
Vinv_spare i_inv_spare 0 0.6
Vdly_spare i_dly_spare 0 0.6

* loop under test
* The gate node is driven through Cinj. The OTA drives a copy of the stage, so that it sees the
* gate's own load, and Lbrk closes the loop at DC only.
Xota vdd 0 vbl bl ota_out tail_ota ifc_input_ota
Xstage vdd 0 bl vint vbl gate ana_en i_kp ifc_input_stage
Xload vdd 0 bl_load vint vbl ota_out ana_en i_kp_load ifc_input_stage
Lbrk ota_out gate 1e12
Cinj gate inj 1
Vinj inj 0 dc 0 ac 1

* bitlines
Cbl bl 0 500f
Cbl_load bl_load 0 500f
Icol bl 0 {i_fs/50}
Icol_load bl_load 0 {i_fs/50}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let i_full = @ibias[dc]
foreach pct 2 5 10 20 50 100
  let i_col = $pct/100*i_full
  alter icol dc = i_col
  alter icol_load dc = i_col
  ac dec 20 1 1g
  let gain_db = db(-v(ota_out)/v(gate))
  let phase_deg = 180/pi*cph(-v(ota_out)/v(gate))
  wrdata loop_{$pct}.dat gain_db phase_deg
end
.endc

.end
