tinycapratio startup: supply ramp with en tied high
* ----------------------------------------------------------------------------
* startup.sp  oscillator start after a 5 us supply ramp
* ----------------------------------------------------------------------------
* en follows the supply through its driver. The figure counts the
* fourth rising edge of each oscillator after the ramp ends, so a channel
* that is already running reads about four periods, and one that has not
* started reads longer or fails its measure. The run ends 2.5 us after
* the ramp, more than one period after the latest start-up of any corner
* (1.72 us), to save CPU, so a start-up between 2.5 and 5 us fails its
* measure and the row with it.

.include fixture.sp
.param celec=2.6p t_en=1n
Vsupply supply 0 PWL(0 0 5u {vsup})
Vhalf   half   0 {vsup / 2}

.control
set num_threads=1
save v(osc_s) v(osc_r) v(half)
tran 0.5n 7.5u 0 2n
rusage time
* a crossing of two vectors counts every edge, so the threshold is a number
let threshold = v(half)[length(v(half)) - 1]
meas tran edge_s when v(osc_s)=$&threshold rise=4 td=5u
meas tran edge_r when v(osc_r)=$&threshold rise=4 td=5u
let later = edge_s
if edge_r > edge_s
  let later = edge_r
end
let time_us = (later - 5e-6) * 1e6
echo "time_us = $&time_us"
.endc
.end
