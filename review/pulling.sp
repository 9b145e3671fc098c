tinycapratio pulling: electrode stepped 1 fF at a time around 2.0 pF
* ----------------------------------------------------------------------------
* pulling.sp  reading against the reference in 1 fF steps
* ----------------------------------------------------------------------------
* Five runs from 1.998 to 2.002 pF, each start-up plus 34 periods. A dead
* band (injection locking of the two oscillators) shows as steps that
* read zero. About 40 min of CPU at tt.

.include ../bench/fixture.sp
Vsupply supply 0 DC {vsup}

.control
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

alterparam celec=1.998p
reset
tran 0.5n 12.5u 0 1n
wrdata minus_2ff.txt v(osc_s) v(osc_r)

alterparam celec=1.999p
reset
tran 0.5n 12.5u 0 1n
wrdata minus_1ff.txt v(osc_s) v(osc_r)

alterparam celec=2.0p
reset
tran 0.5n 12.5u 0 1n
wrdata zero.txt v(osc_s) v(osc_r)

alterparam celec=2.001p
reset
tran 0.5n 12.5u 0 1n
wrdata plus_1ff.txt v(osc_s) v(osc_r)

alterparam celec=2.002p
reset
tran 0.5n 12.5u 0 1n
wrdata plus_2ff.txt v(osc_s) v(osc_r)
.endc
.end
