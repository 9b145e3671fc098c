tinycapratio ripple: 2.0 pF reading under coherent 23 MHz supply ripple
* ----------------------------------------------------------------------------
* ripple.sp  2.0 pF reading with and without 20 mV pp at 23 MHz
* ----------------------------------------------------------------------------
* Ripple aliases worst when an oscillator's period is a whole number of
* ripple cycles, because every crossing then meets the same ripple phase.
* The deck trims the bench bias until the sensor's period is the nearest
* whole number of cycles, reads the channel without ripple and with it at
* ripple phases of 0, 120 and 240 degrees, then does the same with the
* reference's period.
* Every run discards two periods and reads two.
*
* The trim takes T as linear in 1/I. A step scales the bias by the period
* error, or, once a run lies 0.5% or more from 5 uA, follows the secant
* through the run at 5 uA, because closer points give a noisy slope. The
* trim stops within 0.015% (the extraction checks 0.02%), or fails after
* six runs. A period read over two periods scatters by up to about 0.02%,
* because each edge lies within 0.05 ns of a tight-tolerance run, so a
* trim to 0.01% could wander for several runs at ss_cold, where 5 uA is
* already close to coherent. The reference case starts from the sensor case's last clean
* run, so it usually needs one run. Each run ends 6.3 periods after en,
* sized from the last run's periods with 2% to spare, and the first from
* the worst period at 2.0 pF (386 ns).
*
* The ripple source drives the supply side of the bond wire. At 23 MHz
* the decoupling makes the bond wire's divider close to one, and the pin
* sees 20 mV pp (printed as pin_ripple_mv, the 23 MHz component of
* v(vdd_pin) over 23 ripple cycles).

.include fixture.sp
.param t_en=1n
.csparam level={vsup / 2}
.csparam stop_first={t_en + 6.3 * 386n}
.csparam enable_time={t_en}
Vsupply supply 0 DC {vsup} SIN({vsup} {ripple / 2} 23meg 0 0 {ripple_phase})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_s) v(osc_r) v(vdd_pin)

* ----------------------------------------------------------------------------
* Trim state
* ----------------------------------------------------------------------------
setplot const
let ripple_hz     = 23e6
let tolerance     = 1.5e-4
let bias          = 5e-6
let bias_ua       = 5
let stop_time     = stop_first
let points        = 0
let x_anchor      = 0
let ts_anchor     = 0
let tr_anchor     = 0
let x_last        = 0
let ts_last       = 0
let tr_last       = 0
let x_next        = 0
let longer        = 0
let trim_case     = 0
let target        = 0
let runs          = 0
let coherent      = 0
let measured      = 0
let period_last   = 0
let period_anchor = 0
let error         = 0
let pin_done      = 0

* ----------------------------------------------------------------------------
* Sensor case, then reference case
* ----------------------------------------------------------------------------
foreach case 1 2
  if $case = 1
    set oscillator = sensor
  else
    set oscillator = reference
  end
  let const.trim_case = $case
  let const.target   = 0
  let const.runs     = 0
  let const.coherent = 0
  let const.measured = 0
  if points > 0
    let const.measured = 1
  end

  while (coherent = 0) & (runs < 6)

    * clean run at the present bias
    if measured = 0
      alterparam ibias_value = $&bias
      alterparam ripple = 0
      alterparam ripple_phase = 0
      reset
      tran 0.5n $&stop_time 0 1n
      rusage time
      meas tran sensor_from    when v(osc_s)=$&level rise=3  > /dev/null
      meas tran sensor_to      when v(osc_s)=$&level rise=5  > /dev/null
      meas tran reference_from when v(osc_r)=$&level rise=3  > /dev/null
      meas tran reference_to   when v(osc_r)=$&level rise=5  > /dev/null
      wrdata {$oscillator}_clean.txt v(osc_s) v(osc_r)
      let const.x_last  = 1 / bias
      let const.ts_last = (sensor_to - sensor_from) / 2
      let const.tr_last = (reference_to - reference_from) / 2
      if points = 0
        let const.x_anchor  = x_last
        let const.ts_anchor = ts_last
        let const.tr_anchor = tr_last
      end
      let const.points = points + 1
      let const.runs   = runs + 1
    end
    let const.measured = 0

    * period error of the trimmed oscillator
    let const.period_last   = ts_last * (2 - trim_case) + tr_last * (trim_case - 1)
    let const.period_anchor = ts_anchor * (2 - trim_case) + tr_anchor * (trim_case - 1)
    if target = 0
      let const.target = floor(period_last * ripple_hz + 0.5) / ripple_hz
    end
    let const.error = period_last / target - 1
    echo "trim $oscillator: bias $&bias A, period $&period_last s, error $&error"

    if (abs(error) <= tolerance) & (runs > 0)
      let const.coherent = 1
    else
      * next bias
      let const.x_next = x_last * target / period_last
      if abs(x_last - x_anchor) > 5e-3 * x_last
        let const.x_next = x_last + (target - period_last) * (x_last - x_anchor) / (period_last - period_anchor)
      end
      let const.longer = ts_last
      if tr_last > ts_last
        let const.longer = tr_last
      end
      let const.stop_time = enable_time + 6.3 * longer * x_next / x_last * 1.02
      let const.bias = 1 / x_next
    end
  end

  if coherent = 0
    echo "ripple trim of the $oscillator did not converge in six runs"
  else
    let const.bias_ua = bias * 1e6
    echo {$oscillator}_bias_ua = $&bias_ua

    * rippled runs at the trimmed bias
    foreach phase 000 120 240
      alterparam ibias_value = $&bias
      alterparam ripple = 20m
      alterparam ripple_phase = $phase
      reset
      tran 0.5n $&stop_time 0 1n
      rusage time
      wrdata {$oscillator}_{$phase}.txt v(osc_s) v(osc_r)

      if pin_done = 0
        let sine   = v(vdd_pin) * sin(2 * pi * ripple_hz * time)
        let cosine = v(vdd_pin) * cos(2 * pi * ripple_hz * time)
        meas tran sine_integral   integ sine   from=0.5u to=1.5u  > /dev/null
        meas tran cosine_integral integ cosine from=0.5u to=1.5u  > /dev/null
        let pin_ripple_mv = 4 * sqrt(sine_integral^2 + cosine_integral^2) / 1u * 1e3
        echo "pin_ripple_mv = $&pin_ripple_mv"
        let const.pin_done = 1
      end
    end
  end
end
.endc
.end
