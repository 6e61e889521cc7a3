Channel after a column-current step

.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param rising = {direction}
.param low = 0.05
.param high = 0.95
.param before = {rising > 0 ? low : high}
.param after = {rising > 0 ? high : low}
.param i_col = {i_fs * before}
.include benches/lib/harness.inc

* Step once the period has settled at the first current, within 0.01% at 95% and after two periods at 5%
* Run on until the new period has settled, for 10 us at 95% and for three periods of 9 us at 5%, which may
* begin one period after the step
.param t_step = {rising > 0 ? 20u : 10u}
.param t_stop = {t_step + (rising > 0 ? 10u : 32u)}
Vstep_meter bl step_m 0
Istep step_m 0 pwl(0 0 {t_step} 0 {t_step + 1n} {i_fs * (after - before)})
.tran 0.1n {t_stop} 0 5n

.control
set num_threads=1
save v(fire) v(vdd) v(xdut.vint) i(vstep_meter)
run
set wr_singlescale
set wr_vecnames
wrdata step.dat v(fire) v(vdd) v(xdut.vint) i(vstep_meter)
.endc
.end
