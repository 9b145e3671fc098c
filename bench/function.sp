tinycapratio function: channel and counter reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* function.sp  channel and counter reading a 2.6 pF electrode
* ----------------------------------------------------------------------------
* The counter runs 17 periods after the two discarded, so its window spans
* periods 3 to 19 and en stays high until the sensor's 20th rising edge.
* That edge is also the one after the second window of osc.txt (periods 3
* to 10 and 11 to 18), which the ratio extraction needs. It comes about
* 20.05 periods after en, so the stop leaves one more period, sized from
* the worst period: 2.6 pF plus 150 fF of C_p + C_d with 3% of bias error,
* scaled with the supply (494 ns at 1.98 V, 449 ns at 1.8 V).

.include fixture_channel.sp
.include counter_bridges.sp
.param celec=2.6p periods=17 t_en=5n
.param period_worst={2 * (celec + 150f) * 0.22 * vsup / 5u * 1.03}
.csparam stop_time={t_en + (periods + 4.3) * period_worst}
.csparam expected={celec}
Vsupply supply 0 DC {vsup}

* The counter sets en at its first clock edge, 5 ns after the start. Its
* outputs take 1.5 ns, longer than the 1 ns maximum step, so that a change
* never cuts back a step that Icarus has already run past. A cut step that
* ngspice then shortens again leaves Icarus ahead of ngspice, which stops
* the run with a time reversal error.
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_17.vvp" "+periods=17"] delay=1.5n

.control
set num_threads=1

* XSPICE devices would cut trtol from 7 to 1 and so tighten the step
* control. xtrtol keeps the setting that the timestep review checked.
set xtrtol=7
save v(osc_s) v(osc_r)
tran 0.5n $&stop_time 0 1n
rusage time

* Words at the stop, from the last event on each digital node
let ready = ready_d[length(ready_d) - 1]
if ready ne 1
  echo Error: the counter gave no clean done before the stop at $&stop_time s and there is no reading
else
  let count_s = 0
  let count_r = 0
  let unknown = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let node_s = cs$bit
    let node_r = cr$bit
    let bit_s = node_s[length(node_s) - 1]
    let bit_r = node_r[length(node_r) - 1]
    let count_s = count_s + weight * bit_s
    let count_r = count_r + weight * bit_r
    let unknown = unknown + (bit_s ne 0) * (bit_s ne 1) + (bit_r ne 0) * (bit_r ne 1)
    let weight = weight * 2
  end
  if unknown ne 0
    echo Error: $&unknown bits of the words are unknown at the stop
  else
    let count_ratio = count_s / count_r
    let count_reading_ff = count_ratio * 2000
    let reading_error_pct = (count_ratio * 2e-12 / expected - 1) * 100
    print count_s count_r count_ratio count_reading_ff reading_error_pct

    set wr_singlescale
    set wr_vecnames
    wrdata osc.txt v(osc_s) v(osc_r)
  end
end
.endc
.end
