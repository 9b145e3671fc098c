tinycapratio pulling: 2.0 pF reading from four relative phases, and 1 fF steps
* ----------------------------------------------------------------------------
* pulling.sp  reading at equal capacitance against the oscillators' phase
* ----------------------------------------------------------------------------
* Both oscillators are released by one en, so the sensor's phase is set
* by the electrode's starting voltage. An electrode that starts at v0
* below V_H charges from there and crosses V_H before the reference,
* which starts from 0 V. The advance would be v0 / (2 dV) of a period,
* but at tt it measures 1.9 v0 / VDD rather than 2.27 v0 / VDD, so
* v0 = 0, 0.13, 0.26 and 0.39 VDD give 0, 1/4, 1/2 and 3/4 of a period.
* With 0.22 VDD the sensor is ahead by only 0.42 of a period and misses a
* lock near half a period. The .ic holds the electrode only for the
* operating point, and en rises at 1 ns, before the sink has moved it by
* more than a few millivolts.
*
* Each run reads 32 periods after two discarded, and the post step also
* compares the first eight periods with the last eight. Pulling shows as
* a spread of the readings over the phases, a drift within a run, or a
* 1 fF step that reads short. Each run ends 36.3 worst periods (386 ns,
* 2.15 pF at ff_hot and 1.98 V) after en. One run takes 5 to 7 min of
* CPU at tt, and the eight take 45 to 60 min.

.include ../bench/fixture.sp
.param t_en=1n start_share=0
.ic v(electrode)={start_share * vsup}
Vsupply supply 0 DC {vsup}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r)

* 2.0 pF from four phases, v0 = phase / 360 x 0.52 VDD
foreach phase 000 090 180 270
  let share = $phase / 360 * 0.52
  alterparam start_share = $&share
  reset
  tran 0.5n 14.02u 0 1n
  wrdata zero_{$phase}.txt v(osc_s) v(osc_r)
end

* 1 fF below and above, aligned and half a period apart
foreach phase 000 180
  let share = $phase / 360 * 0.52
  alterparam start_share = $&share
  alterparam celec=1.999p
  reset
  tran 0.5n 14.02u 0 1n
  wrdata minus_{$phase}.txt v(osc_s) v(osc_r)
  alterparam celec=2.001p
  reset
  tran 0.5n 14.02u 0 1n
  wrdata plus_{$phase}.txt v(osc_s) v(osc_r)
  alterparam celec=2.0p
end
.endc
.end
