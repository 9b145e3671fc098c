tinycapratio gain: 0.2 pF test step against the drawn reference
* ----------------------------------------------------------------------------
* gain.sp  test mode, then the step MIM added, each from en low
* ----------------------------------------------------------------------------
* Each state is its own run from en low, with tsel and tstep switching as
* en rises, as the counter switches them from the state before. Test mode
* follows a normal conversion (tsel 0 to 1), and the step follows test
* mode (tsel held at 1, tstep 0 to 1). Each run is read over two windows
* of three periods after two discarded, and the extraction needs one more
* rising edge of each oscillator, which comes about 10.05 periods after
* en. Each run ends 10.3 worst periods after en. Worst periods, with 300 fF
* of C_p + C_d on a MIM path and 3% of bias error:
*
*   run                worst case                  period  stop
*   test MIM           2.57 pF at ss_cold, 1.62 V  378 ns  3.9 us
*   test MIM and step  2.80 pF at ss_cold, 1.62 V  411 ns  4.24 us

.include fixture.sp
.param t_en=1n
.param tsel_on=0 t_tsel=1n  tsel_after=1
.param tstep_on=0 t_tstep=1n tstep_after=0
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* test MIM, tsel raised with en
tran 0.5n 3.9u 0 1n
rusage time
wrdata test.txt v(osc_s) v(osc_r)

* test MIM and step, tstep raised with en
alterparam tsel_on=1
alterparam tstep_after=1
reset
tran 0.5n 4.24u 0 1n
rusage time
wrdata step.txt v(osc_s) v(osc_r)
.endc
.end
