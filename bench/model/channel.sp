tinycapratio model channel: both periods at 2.0 pF for the model check
* ----------------------------------------------------------------------------
* channel.sp  channel transient at 2.0 pF for the model
* ----------------------------------------------------------------------------
* Two discarded periods and two read, then one more rising edge of each
* oscillator, after a first period about twice the others. The stop is sized
* from the worst period: the reference MIM 14% high at its cap corner, plus
* 150 fF of C_p + C_d with 3% of bias error, scaled with the supply.

.include ../fixture.sp
.param celec=2.0p t_en=1n
.param period_worst={2 * (1.14 * celec + 150f) * 0.22 * vsup / 5u * 1.03}
.csparam stop_time={t_en + 6.3 * period_worst}
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
save v(osc_s) v(osc_r) v(xchannel.sense_s) v(xchannel.sense_r)
tran 0.5n $&stop_time 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
wrdata ramps.txt v(xchannel.sense_s) v(xchannel.sense_r)
.endc
.end
