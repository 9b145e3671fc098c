tinycapratio gradient: 2.0 pF channel with per-finger threshold offsets
* ----------------------------------------------------------------------------
* gradient.sp  2.0 pF channel for the gradient run
* ----------------------------------------------------------------------------
* The run folder's core.sp holds tcr_core with its matched fingers behind
* gate offset sources. Two periods are discarded and four read, then one
* more rising edge of each oscillator follows, after a first period about
* twice the others. The stop is sized from the worst period as in the
* model's channel deck.

.include ../bench/fixture.sp
.param celec=2.0p t_en=1n
.param period_worst={2 * (1.14 * celec + 150f) * 0.22 * vsup / 5u * 1.03}
.csparam stop_time={t_en + 8.3 * period_worst}
Vsupply supply 0 DC {vsup}

* KLU crawls at about 0.1 ns steps with a source in series with each
* gate, which would take hours for this run, so Sparse 1.3 solves it.
.options sparse

.control
set num_threads=1
save v(osc_s) v(osc_r)
tran 0.5n $&stop_time 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc_s) v(osc_r)
.endc
.end
