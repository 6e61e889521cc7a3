I_cal start-up from a supply ramp, en raised after the datasheet's wait

* The datasheet asks for en at least 500 us after the supply and ibias are up.
.param t_ramp = 1u
.param t_en = 501u
.param t_stop = 800u
.include benches/lib/ical_powerup.inc

* every node starts at 0 V
.tran 1n {t_stop} 0 20n uic

.control
set num_threads=1
save v(vdd) v(cal) v(vbn) v(nref) i(vbl_hold)
run
set wr_singlescale
set wr_vecnames
wrdata ical_powerup.dat v(vdd) v(cal) v(vbn) v(nref) i(vbl_hold)
.endc
.end
