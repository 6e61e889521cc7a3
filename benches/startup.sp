Channel start-up with the controller

.param t_col = 0
.param i_col = 0
.param t_release = 0.5u
.param t_enable = 1u
.include benches/lib/controller.inc

.control
set num_threads=1
save v(fire) v(vdd) v(en) v(ana_en) v(cal) v(cal_error)
tran 0.1n 40u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(fire) v(vdd) v(en) v(ana_en) v(cal) v(cal_error)
.endc
.end
