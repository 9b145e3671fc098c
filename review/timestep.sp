tinycapratio timestep: edge placement against the simulator's step and tolerance
* ----------------------------------------------------------------------------
* timestep.sp  channel edges at several transient settings
* ----------------------------------------------------------------------------
* The channel reads 2.6 pF for 3 us at each setting below, and the post
* step compares every rising edge with the first run's. The sign-off
* decks run reltol = 1e-4 with a 1 ns maximum step. A reset restores the
* deck's own options, so each option command follows its reset.
*
*   run        reltol  chgtol  maximum step
*   reference  1e-5    1e-14   0.25 ns
*   signoff    1e-4    1e-14   1 ns
*   step_2ns   1e-4    1e-14   2 ns
*   reltol     2e-4    1e-14   1 ns
*   chgtol     1e-4    1e-13   1 ns
*   bypass     1e-4    1e-14   1 ns, device bypass
*   gear       1e-4    1e-14   1 ns, Gear integration

.include ../bench/fixture.sp
.param celec=2.6p t_en=1n
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

option reltol=1e-5
tran 0.5n 3u 0 0.25n
rusage time
wrdata reference.txt v(osc_s) v(osc_r)

reset
option reltol=1e-4
tran 0.5n 3u 0 1n
rusage time
wrdata signoff.txt v(osc_s) v(osc_r)

reset
tran 0.5n 3u 0 2n
rusage time
wrdata step_2ns.txt v(osc_s) v(osc_r)

reset
option reltol=2e-4
tran 0.5n 3u 0 1n
rusage time
wrdata reltol.txt v(osc_s) v(osc_r)

reset
option reltol=1e-4 chgtol=1e-13
tran 0.5n 3u 0 1n
rusage time
wrdata chgtol.txt v(osc_s) v(osc_r)

reset
option reltol=1e-4 bypass=1
tran 0.5n 3u 0 1n
rusage time
wrdata bypass.txt v(osc_s) v(osc_r)

reset
option reltol=1e-4 method=gear
tran 0.5n 3u 0 1n
rusage time
wrdata gear.txt v(osc_s) v(osc_r)
.endc
.end
