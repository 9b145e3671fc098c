tinycapratio coupling: one comparator's reference switching seen at the other
* ----------------------------------------------------------------------------
* coupling.sp  disturbance on the reference comparator's taps
* ----------------------------------------------------------------------------
* The sensor comparator runs as in the loop: its input is a triangle
* between the taps at 3.16 MHz and sel toggles at each turn. The
* reference comparator sits still with its reference on vh_r (first run)
* or vl_r (second run). A quiet run with the sensor comparator still
* gives the baseline. Figures are taken over the last 2 us of 8 us.

.param vsup={vdd} active=1 sel_r_level=1
.param low={0.46 * vsup} high={0.68 * vsup} half_period=158n

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* sensor comparator, driven as in the loop
Vinp_s  inp_s  0  PULSE({low} {low + active * (high - low)} 0 {half_period} {half_period} 0 {2 * half_period})
Vsel_s  sel_in 0  PULSE(0 {active * vsup} 0 0.2n 0.2n {half_period} {2 * half_period})
Rsel_s  sel_in sel_s 1k
Csel_s  sel_s  0  10f
Xcomp_s vdd 0 inp_s vh_s vl_s ph_s pl_s sel_s vbcmp cmp_s tcr_comp
Ccmp_s  cmp_s  0  10f

* reference comparator, still
Vinp_r  inp_r  0  {0.57 * vsup}
Vsel_r  sel_r  0  {sel_r_level * vsup}
Xcomp_r vdd 0 inp_r vh_r vl_r ph_r pl_r sel_r vbcmp cmp_r tcr_comp
Ccmp_r  cmp_r  0  10f

.control
save v(vh_r) v(vl_r) v(vl_s) v(vh_s)

* quiet baseline
alterparam active=0
reset
tran 1n 8u 0 2n
meas tran quiet_vh_r avg v(vh_r) from=6u to=8u
meas tran quiet_vl_r avg v(vl_r) from=6u to=8u
meas tran quiet_vh_s avg v(vh_s) from=6u to=8u
meas tran quiet_vl_s avg v(vl_s) from=6u to=8u

* sensor comparator switching, reference on vh_r
alterparam active=1
reset
tran 1n 8u 0 2n
meas tran vh_r_pp pp v(vh_r) from=6u to=8u
meas tran vh_r_avg avg v(vh_r) from=6u to=8u
meas tran vl_r_pp pp v(vl_r) from=6u to=8u
meas tran vl_r_avg avg v(vl_r) from=6u to=8u
meas tran vh_s_avg avg v(vh_s) from=6u to=8u
meas tran vl_s_avg avg v(vl_s) from=6u to=8u
let kick_vh_r_uv = vh_r_pp * 1e6
let kick_vl_r_uv = vl_r_pp * 1e6
let shift_vh_r_uv = (vh_r_avg - tran1.quiet_vh_r) * 1e6
let shift_vl_r_uv = (vl_r_avg - tran1.quiet_vl_r) * 1e6
let sag_vh_s_uv = (vh_s_avg - tran1.quiet_vh_s) * 1e6
let sag_vl_s_uv = (vl_s_avg - tran1.quiet_vl_s) * 1e6
echo "kick_vh_r_uv = $&kick_vh_r_uv"
echo "kick_vl_r_uv = $&kick_vl_r_uv"
echo "shift_vh_r_uv = $&shift_vh_r_uv"
echo "shift_vl_r_uv = $&shift_vl_r_uv"
echo "own_sag_vh_s_uv = $&sag_vh_s_uv"
echo "own_sag_vl_s_uv = $&sag_vl_s_uv"
.endc
.end
