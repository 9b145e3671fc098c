tinycapratio step: 100 fF electrode step scaled by the test step
* ----------------------------------------------------------------------------
* step.sp  electrode, test mode and step in one run, then 2.1 pF
* ----------------------------------------------------------------------------
* The first run reads the 2.0 pF electrode, enters test mode at 3.21 us
* and adds the step at 6.54 us. The second reads a 2.1 pF electrode. Each
* state is read over four periods after two discarded, and the extraction
* needs one more rising edge of each oscillator before the state ends.
* Worst periods, with 3% of bias error and C_p + C_d of 150 fF on the
* electrode and 300 fF on a MIM path (the extracted reference path acts
* as about 260 fF at ss_cold):
*
*   state              worst case                  period
*   electrode 2.0 pF   2.15 pF at ff_hot, 1.98 V   386 ns
*   test MIM           2.57 pF at ss_cold, 1.62 V  378 ns
*   test MIM and step  2.80 pF at ss_cold, 1.62 V  411 ns
*   electrode 2.1 pF   2.25 pF at ff_hot, 1.98 V   404 ns
*
* The first state ends 8.3 worst periods after en, and each later state
* lasts 8.8 worst periods, because the period that holds a change can be
* up to half a period longer.

.include fixture.sp
.param t_en=1n
.param t_tsel=3.21u  tsel_after=1
.param t_tstep=6.54u tstep_after=1
.csparam change_tsel={t_tsel}
.csparam change_tstep={t_tstep}
Vsupply supply 0 DC {vsup}

* ----------------------------------------------------------------------------
* MIM corner factor
* ----------------------------------------------------------------------------
* One 9.55 x 9.55 unit of the core's MIM array, apart from the channel.
* The post step multiplies the scaled step by its factor, because the
* test step follows the kit's cap corner and the electrode does not.
Vunit   unit  0  DC {0.46 * vsup} AC 1
XCunit  unit  0  sky130_fd_pr__cap_mim_m3_1 W=9.55 L=9.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* unit value at tt, read by bench/mim_factor.sp
ac lin 1 100k 100k
let unit_tt_ff = 188.18
let unit_ff = -imag(i(vunit)) / (2 * pi * 100e3) * 1e15
let mim_factor = unit_ff / unit_tt_ff
echo "mim_factor = $&mim_factor" > mim.txt

save v(osc_s) v(osc_r)

* electrode 2.0 pF, test mode, step
tran 0.5n 10.16u 0 1n
rusage time
wrdata modes.txt v(osc_s) v(osc_r)
echo "t_tsel = $&change_tsel" > changes.txt
echo "t_tstep = $&change_tstep" >> changes.txt

* electrode 2.1 pF
alterparam celec=2.1p
alterparam tsel_after=0
alterparam tstep_after=0
reset
tran 0.5n 3.36u 0 1n
rusage time
wrdata raised.txt v(osc_s) v(osc_r)
.endc
.end
