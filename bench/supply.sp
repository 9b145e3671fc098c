tinycapratio supply: reading shift from 1.62 to 1.98 V
* ----------------------------------------------------------------------------
* supply.sp  2.0 and 3.2 pF sensors at both supply ends
* ----------------------------------------------------------------------------
* The deck sets both supply ends itself, whatever the corner's supply.
* Four runs, each start-up plus ten periods, about 13 min of CPU at tt.

.include fixture.sp
.param vsup=1.62
Vsupply supply 0 DC {vsup}

.control
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* 2.0 pF at 1.62 V
tran 0.5n 4.8u 0 1n
wrdata low_2p0.txt v(osc_s) v(osc_r)

* 2.0 pF at 1.98 V
alterparam vsup=1.98
reset
tran 0.5n 4.8u 0 1n
wrdata high_2p0.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.98 V
alterparam celec=3.2p
reset
tran 0.5n 6.5u 0 1n
wrdata high_3p2.txt v(osc_s) v(osc_r)

* 3.2 pF at 1.62 V
alterparam vsup=1.62
reset
tran 0.5n 6.5u 0 1n
wrdata low_3p2.txt v(osc_s) v(osc_r)
.endc
.end
