Channel at half of full scale

.param t_en = 100n
.param cal_level = 0
.param t_col = 100n
.param i_col = {i_fs / 2}
.include benches/lib/harness.inc

.control
set num_threads=1
save v(fire) v(vdd) v(xdut.vint) v(bl)
* Allow 5 ns steps on the ramps. The resets still force their own small steps.
* Run to 14 us, because the period settles within 0.02% only about 10 us after enable.
tran 0.1n 14u 0 5n
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(fire) v(vdd) v(xdut.vint) v(bl)
.endc
.end
