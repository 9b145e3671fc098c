tinycapratio gain: 0.2 pF test step against the drawn reference
* ----------------------------------------------------------------------------
* gain.sp  test mode, then the step MIM added
* ----------------------------------------------------------------------------
* One run in test mode, with tstep raised at 3.14 us. Each state is read
* over four periods after two discarded, and the extraction needs one
* more rising edge of each oscillator before the state ends. Worst
* periods, with 300 fF of C_p + C_d on a MIM path and 3% of bias error:
*
*   state              worst case                  period
*   test MIM           2.57 pF at ss_cold, 1.62 V  378 ns
*   test MIM and step  2.80 pF at ss_cold, 1.62 V  411 ns
*
* The step is raised 8.3 worst periods after en, and the run ends 8.8
* worst periods later, because the period that holds the change can be
* up to half a period longer.

.include fixture.sp
.param tsel_on=1 t_en=1n
.param t_tstep=3.14u tstep_after=1
.csparam change_tstep={t_tstep}
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)
tran 0.5n 6.76u 0 1n
rusage time
wrdata gain.txt v(osc_s) v(osc_r)

* change time for the post step
echo "t_tstep = $&change_tstep" > changes.txt
.endc
.end
