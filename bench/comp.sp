tinycapratio comp: comparator delay at both taps, two slopes, both supply ends
* ----------------------------------------------------------------------------
* comp.sp  time-like delay and trip point of tcr_comp
* ----------------------------------------------------------------------------
* A ramp on a 2 pF plate crosses the filtered tap at the slopes of a 3.2 pF
* and a 2.0 pF node. Each delay is fitted as t_d + V0 / slope, so t_d is
* the time-like part that acts as capacitance C_d = (t_dH + t_dL) I / dV,
* and V0 the static trip point that the swing absorbs.

.param vsup={vdd} select=1 rising=1 slope=1.5625e6
.param tap={vsup * (0.46 + 0.22 * select)}
.param start={tap - (2 * rising - 1) * 40m}
.param stop={tap + (2 * rising - 1) * 40m}

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* the other comparator's taps carry its reference input
Cother_h  vh_r  0  30f
Cother_l  vl_r  0  30f

* plate ramp through the sense switch
Vramp   ramp   0  PWL(0 {start} 20n {start} {20n + 80m / slope} {stop} 1 {stop})
Rsense  ramp   inp  2k
Cplate  inp    0  6f

* select from the latch, or a step that times the reference switching
.param toggle=0
Vsel_in sel_in 0  PWL(0 {select * vsup} 10n {select * vsup} 10.1n {abs(select - toggle) * vsup})
Rsel    sel_in sel 2k
Csel    sel    0  4f
Xcomp   vdd 0 inp vh_s vl_s ph_s pl_s sel vbcmp out tcr_comp

* latch input and route
Cout    out    0  11f

.control
set num_threads=1
save v(inp) v(out) v(vh_s) v(vl_s) v(sel) v(xcomp.held)
let slopes = vector(2)
let slopes[0] = 1.5625e6
let slopes[1] = 2.5e6
let supplies = vector(2)
let supplies[0] = 1.62
let supplies[1] = 1.98
let delays = vector(8)
let switching = vector(4)
let index = 0

* supply end, tap, slope
foreach supply 1.62 1.98
  foreach tap 1 0
    foreach rate 1.5625e6 2.5e6
      alterparam vsup=$supply
      alterparam select=$tap
      alterparam rising=$tap
      alterparam slope=$rate
      reset
      tran 0.02n 90n 0 0.05n
      rusage time
      let threshold = v(vh_s)[0]
      if $tap = 0
        let threshold = v(vl_s)[0]
      end
      let half = $supply / 2
      meas tran t_in when v(inp)=$&threshold cross=1
      meas tran t_out when v(out)=$&half cross=1
      let delays[index] = t_out - t_in
      let index = index + 1
    end
  end
end

* reference switching, from sel to the tap joining, at both supply ends
let index = 0
alterparam toggle=1
alterparam slope=1e3
foreach supply 1.62 1.98
  foreach tap 1 0
    alterparam vsup=$supply
    alterparam select=$tap
    alterparam rising=$tap
    reset
    tran 0.1n 80n 0 0.2n
    rusage time
    let half = $supply / 2
    meas tran t_sel when v(sel)=$&half cross=1
    meas tran t_held when v(xcomp.held)=$&half cross=1
    let switching[index] = t_held - t_sel
    let index = index + 1
  end
end
alterparam toggle=0
let switch_max_ns = vecmax(switching) * 1e9
echo "switch_max_ns = $&switch_max_ns"

* t_d and V0 from the two slopes: d = t_d + V0 / s
let s1 = slopes[0]
let s2 = slopes[1]
let trip = vector(4)
let td = vector(4)
let k = 0
while k < 4
  let d1 = delays[2 * k]
  let d2 = delays[2 * k + 1]
  let trip[k] = (d1 - d2) / (1 / s1 - 1 / s2)
  let td[k] = d1 - trip[k] / s1
  let k = k + 1
end

let td_h_low_ns = td[0] * 1e9
let td_l_low_ns = td[1] * 1e9
let td_h_high_ns = td[2] * 1e9
let td_l_high_ns = td[3] * 1e9
let trip_h_low_mv = trip[0] * 1e3
let trip_l_low_mv = trip[1] * 1e3
let trip_h_high_mv = trip[2] * 1e3
let trip_l_high_mv = trip[3] * 1e3
let cd_low_ff = (td[0] + td[1]) * 5e-6 / (0.22 * 1.62) * 1e15
let cd_high_ff = (td[2] + td[3]) * 5e-6 / (0.22 * 1.98) * 1e15
let cd_shift_ff = cd_high_ff - cd_low_ff
echo "td_h_low_ns = $&td_h_low_ns"
echo "td_l_low_ns = $&td_l_low_ns"
echo "td_h_high_ns = $&td_h_high_ns"
echo "td_l_high_ns = $&td_l_high_ns"
echo "trip_h_low_mv = $&trip_h_low_mv"
echo "trip_l_low_mv = $&trip_l_low_mv"
echo "trip_h_high_mv = $&trip_h_high_mv"
echo "trip_l_high_mv = $&trip_l_high_mv"
echo "cd_low_ff = $&cd_low_ff"
echo "cd_high_ff = $&cd_high_ff"
echo "cd_shift_ff = $&cd_shift_ff"
.endc
.end
