tinycapratio function: channel reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* function.sp  whole channel reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* Two discarded periods, then two windows of eight read (periods 3 to 10
* and 11 to 18). The extraction needs the sensor's next rising edge after
* the window, about 20.05 periods after en, so the stop is sized from the
* worst period: 2.6 pF plus 150 fF of C_p + C_d with 3% of bias error,
* scaled with the supply (494 ns at 1.98 V, 449 ns at 1.8 V).

.include fixture.sp
.param celec=2.6p t_en=1n
.param period_worst={2 * (celec + 150f) * 0.22 * vsup / 5u * 1.03}
.csparam stop_time={t_en + 20.3 * period_worst}
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
save v(osc_s) v(osc_r)
tran 0.5n $&stop_time 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
.endc
.end
