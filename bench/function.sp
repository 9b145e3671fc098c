tinycapratio function: channel reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* function.sp  whole channel reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* Start-up plus ten periods of the sensor, of which the ratio step
* discards the first two. About 4 min of CPU at tt.

.include fixture.sp
.param celec=2.6p
Vsupply supply 0 DC {vsup}

.control
save v(osc_s) v(osc_r)
tran 0.5n 5.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
.endc
.end
