Channel calibration from a supply ramp, en raised 1 us after it

.param t_ramp = 1u
.param t_en = 2u
.param t_stop = {t_en + 260u}
.include benches/lib/powerup_long.inc

.control
set num_threads=1
save v(fire) v(vdd) v(ana_en) v(xdut.vbn)
run
set wr_singlescale
set wr_vecnames
wrdata powerup_long.dat v(fire) v(vdd) v(ana_en) v(xdut.vbn)
.endc
.end
