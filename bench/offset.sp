tinycapratio offset: equal 2.0 pF capacitors under mismatch
* ----------------------------------------------------------------------------
* offset.sp  ratio error with equal 2.0 pF capacitors
* ----------------------------------------------------------------------------
* The seed comes from the sign-off run, one mismatch sample per run, each
* about 4 min of CPU.

.include fixture.sp
Vsupply supply 0 DC {vsup}

.control
save v(osc_s) v(osc_r)
tran 0.5n 4.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
.endc
.end
