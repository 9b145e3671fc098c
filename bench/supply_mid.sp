tinycapratio supply_mid: 2.0 and 3.2 pF sensors at 1.8 V
* ----------------------------------------------------------------------------
* supply_mid.sp  supply bench runs at the middle of the supply range
* ----------------------------------------------------------------------------
* Same windows as bench/supply.sp. The stop times are that deck's, scaled
* with the swing to 1.8 V, so each run keeps its period of slack.

.include fixture.sp
.param vsup=1.8 t_en=1n
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* 2.0 pF at 1.8 V
tran 0.5n 2.65u 0 1n
wrdata mid_2p0.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.8 V
alterparam celec=3.2p
reset
tran 0.5n 3.45u 0 1n
wrdata mid_3p2.txt v(osc_s) v(osc_r)
.endc
.end
