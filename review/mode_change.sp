tinycapratio mode change: first reading after leaving test mode at 3.2 pF
* ----------------------------------------------------------------------------
* mode_change.sp  first conversion after test mode against a steady one
* ----------------------------------------------------------------------------
* The electrode sits at vhold while test mode runs, then rejoins the loop
* at 3 us and dumps its charge on the hold string. The ratio step drops
* two periods after the change, as the counter does, and reads eight.
* A steady run in normal mode gives the reference reading. Both runs keep
* one period of slack at the worst 3.2 pF period (601 ns at 1.98 V), and
* the first allows one and a half periods for the period of the change.

.include ../bench/fixture.sp
.param celec=3.2p tsel_on=1 tsel_after=0 t_tsel=3u t_en=1n
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* test mode, then normal
tran 0.5n 10.55u 0 1n
wrdata first.txt v(osc_s) v(osc_r)

* normal from the start
alterparam tsel_on=0
reset
tran 0.5n 7.4u 0 1n
wrdata steady.txt v(osc_s) v(osc_r)
.endc
.end
