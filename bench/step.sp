tinycapratio step: 100 fF electrode step scaled by the test step
* ----------------------------------------------------------------------------
* step.sp  2.0 and 2.1 pF electrodes, test mode and step, each from en low
* ----------------------------------------------------------------------------
* Each state is its own run from en low, with tsel and tstep switching as
* en rises, as the counter switches them from the state before. The
* electrode runs keep tsel at 0, test mode follows a normal conversion
* (tsel 0 to 1), and the step follows test mode (tsel held at 1, tstep 0
* to 1). Each run is read over two windows of three periods after two
* discarded, and the extraction needs one more rising edge of each
* oscillator, which comes about 10.05 periods after en. Each run ends 10.3
* worst periods after en. Worst periods, with 3% of bias error and C_p +
* C_d of 150 fF on the electrode and 300 fF on a MIM path (the extracted
* reference path acts as about 260 fF at ss_cold):
*
*   run                worst case                  period  stop
*   electrode 2.0 pF   2.15 pF at ff_hot, 1.98 V   386 ns  3.98 us
*   electrode 2.1 pF   2.25 pF at ff_hot, 1.98 V   404 ns  4.17 us
*   test MIM           2.57 pF at ss_cold, 1.62 V  378 ns  3.9 us
*   test MIM and step  2.80 pF at ss_cold, 1.62 V  411 ns  4.24 us

.include fixture.sp
.param t_en=1n
.param tsel_on=0 t_tsel=1n  tsel_after=0
.param tstep_on=0 t_tstep=1n tstep_after=0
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
rusage time
let unit_tt_ff = 188.18
let unit_ff = -imag(i(vunit)) / (2 * pi * 100e3) * 1e15
let mim_factor = unit_ff / unit_tt_ff
echo "mim_factor = $&mim_factor" > mim.txt

save v(osc_s) v(osc_r)

* electrode 2.0 pF
tran 0.5n 3.98u 0 1n
rusage time
wrdata base.txt v(osc_s) v(osc_r)

* electrode 2.1 pF
alterparam celec=2.1p
reset
tran 0.5n 4.17u 0 1n
rusage time
wrdata raised.txt v(osc_s) v(osc_r)

* test MIM, tsel raised with en
alterparam celec=2.0p
alterparam tsel_after=1
reset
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
