tinycapratio current: supply current over whole periods
* ----------------------------------------------------------------------------
* current.sp  average idd of the channel, 2.0 pF electrode
* ----------------------------------------------------------------------------
* Both oscillators run near 3 MHz. The average is taken over two whole
* periods of the reference oscillator after the start-up period, from its
* second to its fourth rising edge after en, about 4.05 periods after en.
* The run ends one worst period (375 ns at tt) later. The bench bias
* current has its own supply and is not counted.

.include fixture.sp
.param t_en=1n
Vsupply supply 0 DC {vsup}
Vhalf   half   0 {vsup / 2}

.control
set num_threads=1
save v(osc_r) v(half) i(vsupply)
tran 0.5n 1.9u 0 1n
rusage time
* a crossing of two vectors counts every edge, so the threshold is a number
let threshold = v(half)[0]
meas tran start when v(osc_r)=$&threshold rise=2
meas tran stop  when v(osc_r)=$&threshold rise=4
meas tran supply_avg avg i(vsupply) from=start to=stop
let idd_ua = -supply_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
