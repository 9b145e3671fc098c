tinycapratio gain: 0.2 pF test step against the drawn reference
* ----------------------------------------------------------------------------
* gain.sp  test mode with and without the step MIM
* ----------------------------------------------------------------------------
* Two runs in test mode, each start-up plus ten periods, about 6 min of
* CPU at tt in all.

.include fixture.sp
.param tsel_on=1
Vsupply supply 0 DC {vsup}

.control
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* test MIM alone
tran 0.5n 4.8u 0 1n
wrdata test.txt v(osc_s) v(osc_r)

* test MIM with step
alterparam tstep_on=1
reset
tran 0.5n 4.8u 0 1n
wrdata test_step.txt v(osc_s) v(osc_r)
.endc
.end
