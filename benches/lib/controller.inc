* Channel with the controller in d_cosim

.include benches/lib/sources.inc

* clock, straight into the controller
* The clock reaches only the controller's RTL, so it is a digital oscillator. As an analog pulse through
* 100 Ohm it set four breakpoints every 10 ns and made these runs three times slower, while the bridge kept
* nothing of its edges but their times. Its rising edges fall 5 ns into each cycle, half a cycle from the
* edges of rst_n and en on whole microseconds, so their order never depends on the time step.
Vclk_control clk_control 0 1
.model clock_osc d_osc cntl_array=[0 2] freq_array=[{f_clk} {f_clk}] duty_cycle=0.5 init_phase=0
Aclk clk_control d_clk clock_osc

* reset, enable and start through 100 Ohm
Vrst_src rst_s 0 pwl(0 0 {t_release} 0 {t_release + 0.2n} {vdd})
Rrst_src rst_s rst_n 100
Cclk_rst rst_n 0 2f
Ven_src en_s 0 pwl(0 0 {t_enable} 0 {t_enable + 0.2n} {vdd})
Ren_src en_s en 100
Cen en 0 2f
Vstart_src start_s 0 {vdd}
Rstart_src start_s start 100
Cstart start 0 2f

* controller in d_cosim
.model to_logic adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model controller d_cosim simulation="$ROOT/build/cosim/ifc_ctrl_cosim.so"
Ain [rst_n en start fire] [d_rst_n d_en d_start d_fire] to_logic
Actrl [d_clk d_rst_n d_en d_start d_fire] [d_ana_en d_cal d_column_enable d_done d_busy d_cal_error
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tcnt14 d_tcnt13 d_tcnt12 d_tcnt11 d_tcnt10 d_tcnt9 d_tcnt8 d_tcnt7 d_tcnt6 d_tcnt5 d_tcnt4 d_tcnt3 d_tcnt2 d_tcnt1 d_tcnt0] controller
Aout [d_ana_en d_cal d_busy d_cal_error] [ana_en_s cal_s busy cal_error] to_analog
Rana_en ana_en_s ana_en 100
Rcal cal_s cal 100

* calibrated window out of the controller, one analog node a bit
Atcnt [d_tcnt14 d_tcnt13 d_tcnt12 d_tcnt11 d_tcnt10 d_tcnt9 d_tcnt8 d_tcnt7 d_tcnt6 d_tcnt5 d_tcnt4 d_tcnt3 d_tcnt2 d_tcnt1 d_tcnt0]
+ [tcnt14 tcnt13 tcnt12 tcnt11 tcnt10 tcnt9 tcnt8 tcnt7 tcnt6 tcnt5 tcnt4 tcnt3 tcnt2 tcnt1 tcnt0] to_analog
