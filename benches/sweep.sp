Channel over the input range

.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param fraction = {frac}
.param i_col = {i_fs * fraction}

* Run for 10 us, in which the period settles within 0.02% after enable, and five slow-corner periods
.param t_stop = {10u + 5 * 0.5u / fraction}
.include benches/lib/harness.inc
.tran 0.1n {t_stop} 0 5n

.control
set num_threads=1
save v(fire) v(vdd) v(xdut.xcore.rst_gate)
run
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(fire) v(vdd) v(xdut.xcore.rst_gate)
.endc
.end
