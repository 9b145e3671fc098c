tinycapratio step: 100 fF electrode step scaled by the test step
* ----------------------------------------------------------------------------
* step.sp  electrode 2.0 and 2.1 pF, then test mode with and without step
* ----------------------------------------------------------------------------
* Four runs, each start-up plus ten periods, about 12 min of CPU at tt.

.include fixture.sp
Vsupply supply 0 DC {vsup}

.control
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* electrode 2.0 pF
tran 0.5n 4.8u 0 1n
wrdata base.txt v(osc_s) v(osc_r)

* electrode 2.1 pF
alterparam celec=2.1p
reset
tran 0.5n 4.8u 0 1n
wrdata raised.txt v(osc_s) v(osc_r)

* test MIM alone
alterparam celec=2.0p
alterparam tsel_on=1
reset
tran 0.5n 4.8u 0 1n
wrdata test.txt v(osc_s) v(osc_r)

* test MIM with step
alterparam tstep_on=1
reset
tran 0.5n 4.8u 0 1n
wrdata test_step.txt v(osc_s) v(osc_r)
.endc
.end
