tinycapratio supply: readings at 1.62, 1.8 and 1.98 V
* ----------------------------------------------------------------------------
* supply.sp  2.0 and 3.2 pF sensors at both supply ends and the middle
* ----------------------------------------------------------------------------
* The deck sets its three supplies itself, whatever the corner's supply.
* Each run is read over two periods after two discarded, and the
* extraction needs one more rising edge of each oscillator, which comes
* about 6.05 periods after en. Each run ends 6.3 worst periods after en.
* Worst periods, with 3% of bias error and C_p + C_d of 150 fF on the
* electrode and 300 fF on a MIM path, scale with the swing and so with
* the supply:
*
*   run             worst case                     period  stop
*   2.0 pF, 1.62 V  reference, 2.57 pF at ss_cold  378 ns  2.38 us
*   2.0 pF, 1.8 V   reference, 2.57 pF at ss_cold  420 ns  2.65 us
*   2.0 pF, 1.98 V  reference, 2.57 pF at ss_cold  462 ns  2.91 us
*   3.2 pF, 1.62 V  sensor, 3.35 pF                492 ns  3.1 us
*   3.2 pF, 1.8 V   sensor, 3.35 pF                547 ns  3.45 us
*   3.2 pF, 1.98 V  sensor, 3.35 pF                601 ns  3.79 us

.include fixture.sp
.param vsup=1.62 t_en=1n
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* 2.0 pF at 1.62 V
tran 0.5n 2.38u 0 1n
rusage time
wrdata low_2p0.txt v(osc_s) v(osc_r)

* 2.0 pF at 1.8 V
alterparam vsup=1.8
reset
tran 0.5n 2.65u 0 1n
rusage time
wrdata mid_2p0.txt v(osc_s) v(osc_r)

* 2.0 pF at 1.98 V
alterparam vsup=1.98
reset
tran 0.5n 2.91u 0 1n
rusage time
wrdata high_2p0.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.98 V
alterparam celec=3.2p
reset
tran 0.5n 3.79u 0 1n
rusage time
wrdata high_3p2.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.8 V
alterparam vsup=1.8
reset
tran 0.5n 3.45u 0 1n
rusage time
wrdata mid_3p2.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.62 V
alterparam vsup=1.62
reset
tran 0.5n 3.1u 0 1n
rusage time
wrdata low_3p2.txt v(osc_s) v(osc_r)
.endc
.end
