tinycapratio offset: equal 2.0 pF capacitors under mismatch
* ----------------------------------------------------------------------------
* offset.sp  ratio error with equal 2.0 pF capacitors
* ----------------------------------------------------------------------------
* The seed comes from the sign-off run, one mismatch sample per run.
* Mismatch is static and the transient has no noise, so the start-up
* period is discarded and one period read. The extraction needs one more
* rising edge after it, about 4.05 periods after en. The row is judged
* at tt alone, so the run ends 4.3 worst periods after en, where the
* worst period at tt is the reference's 375 ns (2.0 pF with 300 fF of
* C_p + C_d on its MIM path and 3% of bias error).

.include fixture.sp
.param t_en=1n
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
save v(osc_s) v(osc_r)
tran 0.5n 1.62u 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
.endc
.end
