tinycapratio lock: period difference and phase from a half-period start
* ----------------------------------------------------------------------------
* lock.sp  short check for the half-period lock, 2.001 pF electrode
* ----------------------------------------------------------------------------
* The electrode is 1 fF above the reference. Free oscillators then differ
* by the 1 fF (0.16 ns a period) plus the channel's own offset of about
* -2 fF, so T_s - T_r sits near -0.2 ns and the phase moves, while a
* locked pair shows no difference and a fixed phase. The first run starts
* the sensor half a period ahead (0.26 VDD on the electrode, as in the
* pulling run) and the second starts both aligned. Each run reads about
* 15 periods and takes 2 to 3 min of CPU at tt (review/lock.py reads them).

.include ../bench/fixture.sp
.param t_en=1n start_share=0 celec=2.001p
.ic v(electrode)={start_share * vsup}
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* half a period apart
alterparam start_share = 0.26
reset
tran 0.5n 5.4u 0 1n
wrdata half.txt v(osc_s) v(osc_r)

* aligned
alterparam start_share = 0
reset
tran 0.5n 5.4u 0 1n
wrdata aligned.txt v(osc_s) v(osc_r)
.endc
.end
