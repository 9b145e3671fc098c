tinycapratio model comp: comparator delay and trip point at the corner supply
* ----------------------------------------------------------------------------
* comp.sp  comparator delay and trip point at the corner supply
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
save v(vdd) v(inp) v(out) v(vh_s) v(vl_s)
let delays = vector(4)
let index = 0

* tap, slope
foreach tap 1 0
  foreach rate 1.5625e6 2.5e6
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
    let half = v(vdd)[0] / 2
    meas tran t_in when v(inp)=$&threshold cross=1
    meas tran t_out when v(out)=$&half cross=1
    let delays[index] = t_out - t_in
    let index = index + 1
  end
end

* d = t_d + V0 / s at each tap
let s1 = 1.5625e6
let s2 = 2.5e6
let trip_h = (delays[0] - delays[1]) / (1 / s1 - 1 / s2)
let trip_l = (delays[2] - delays[3]) / (1 / s1 - 1 / s2)
let td_h_ns = (delays[0] - trip_h / s1) * 1e9
let td_l_ns = (delays[2] - trip_l / s1) * 1e9
let trip_h_mv = trip_h * 1e3
let trip_l_mv = trip_l * 1e3
echo "td_h_ns = $&td_h_ns"
echo "td_l_ns = $&td_l_ns"
echo "trip_h_mv = $&trip_h_mv"
echo "trip_l_mv = $&trip_l_mv"
.endc
.end
