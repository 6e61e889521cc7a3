Channel over the input range

.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param fraction = {frac}
.param i_col = {i_fs * fraction}

* Run to about six periods of the slow corner after 4 us of bitline settling
.param t_stop = {4u + 6 * 0.45u / fraction}
.include benches/lib/harness.inc
* Let the step grow to 5 ns on the slowest ramps only, where a 2 ns limit made the 2% run the longest of CI
.param t_max = {max(2n, 0.1n / fraction)}
.tran 0.1n {t_stop} 0 {t_max}

.control
set num_threads=1
save v(fire) v(vdd) v(xdut.xcore.rst_gate)
run
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(fire) v(vdd) v(xdut.xcore.rst_gate)
.endc
.end
