Channel through calibration with the controller

.param t_col = 0
.param i_col = 0
.param t_release = 0.5u
.param t_enable = 1u
.include benches/lib/controller.inc

.control
set num_threads=1
save v(fire) v(vdd) v(en) v(cal) v(cal_error) v(tcnt14) v(tcnt13) v(tcnt12) v(tcnt11) v(tcnt10) v(tcnt9) v(tcnt8)
+ v(tcnt7) v(tcnt6) v(tcnt5) v(tcnt4) v(tcnt3) v(tcnt2) v(tcnt1) v(tcnt0)
tran 0.1n 140u 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup_long.dat v(fire) v(vdd) v(en) v(cal) v(cal_error) v(tcnt14) v(tcnt13) v(tcnt12) v(tcnt11) v(tcnt10)
+ v(tcnt9) v(tcnt8) v(tcnt7) v(tcnt6) v(tcnt5) v(tcnt4) v(tcnt3) v(tcnt2) v(tcnt1) v(tcnt0)
.endc
.end
