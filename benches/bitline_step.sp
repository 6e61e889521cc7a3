Bitline response to column-current steps

.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param i_col = 0
.include benches/lib/harness.inc

* column current stepped 0 -> 50% -> 100% of full scale, 1 ns edges
* The first step waits 25 us, because the loop rings for about 20 us after enable at zero input.
.param t_half = 25u
.param t_full = 45u
Vcol_meter bl col_m 0
Icol_step col_m 0 pwl(0 0 {t_half} 0 {t_half + 1n} {i_fs / 2} {t_full} {i_fs / 2} {t_full + 1n} {i_fs})

.control
set num_threads=1
save v(bl) v(fire) i(vcol_meter)
tran 0.5n 65u 0 2n
set wr_singlescale
set wr_vecnames
wrdata bitline_step.dat v(bl) v(fire) i(vcol_meter)
.endc
.end
