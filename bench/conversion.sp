tinycapratio conversion: full 128-period conversion of a 2.6 pF electrode
* ----------------------------------------------------------------------------
* conversion.sp  channel and counter over one full conversion
* ----------------------------------------------------------------------------
* The counter's last edge read is the sensor's 131st, about 130.05
* periods after en, and the stop leaves one more worst period after it
* (as in function.sp). About 60 us at tt.

.include fixture_channel.sp
.include counter_bridges.sp
.param celec=2.6p periods=128 t_en=5n
.param period_worst={2 * (celec + 150f) * 0.22 * vsup / 5u * 1.03}
.csparam stop_time={t_en + (periods + 4.3) * period_worst}
.csparam expected={celec}
Vsupply supply 0 DC {vsup}

* Output delay longer than the maximum step, as in function.sp
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_128.vvp" "+periods=128"] delay=1.5n

.control
set num_threads=1
set xtrtol=7

* The words are digital nodes, so one analog node is saved to keep
* ngspice from saving every node of the channel.
save v(osc_s)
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
  end
end
.endc
.end
