I_cal mirror error of ifc_ical alone

* supply and references
Vdd vdd 0 {vdd}
Vbl_src vbl_s 0 {v_bl}
Rbl_src vbl_s vbl 2k
XCvbl vbl 0 cap_cmim w=30u l=30u

* bias current with its source's own resistance and capacitance
* The meter sits at the pin, so the 1 GOhm's share is not charged to the mirror.
Ibias vdd ibias_s {i_fs}
Ribias ibias_s 0 1g
Cibias ibias_s 0 0.5p
Vibias_meter ibias_s ibias 0

* calibrating, 100 Ohm source impedance
Vcal_src cal_s 0 {vdd}
Rcal_src cal_s cal 100

* bitline held at the reference level
Vbl_hold bl 0 {v_bl}

Xical vdd 0 ibias vbn vbl bl cal nref nref ifc_ical

.control
set num_threads=1
op
let i_cal = -i(vbl_hold)
let i_ref = i(vibias_meter)
let error_pct = 100 * (i_cal / i_ref - 1)
let i_cal_ua = i_cal * 1e6
let vbn_v = v(vbn)
print error_pct i_cal_ua vbn_v
.endc
.end
