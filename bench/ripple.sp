tinycapratio ripple: 2.0 pF reading under 23 MHz supply ripple
* ----------------------------------------------------------------------------
* ripple.sp  128-period window with and without 20 mV pp at 23 MHz
* ----------------------------------------------------------------------------
* The ripple source sits behind the fixture's 1 ohm, so the pin sees
* about 20 mV pp. The rippled run reads 128 periods after start-up
* and the two discarded ones. The steady run without ripple reads 16,
* because a clean reading does not change with its window. This is the
* longest deck, about 30 min of CPU a corner, and it sets the length of a
* whole sign-off run.

.include fixture.sp
Vsupply supply 0 DC {vsup} SIN({vsup} {ripple / 2} 23meg)

.control
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* no ripple
tran 1n 7.5u 0 1n
wrdata clean.txt v(osc_s) v(osc_r)

* 20 mV pp ripple
alterparam ripple=20m
reset
tran 1n 49u 0 1n
wrdata ripple.txt v(osc_s) v(osc_r)
.endc
.end
