Channel calibration from a supply ramp, en raised after the datasheet's wait

* The datasheet asks for en at least 500 us after the supply and ibias are up, the time
* that the input stage's keeper current takes to pre-bias the cascode gate and the bitline at slow.
.param t_ramp = 1u
.param t_en = 501u
* 260 us after en hold the 471 firings that the measurement reads at the slowest period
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
