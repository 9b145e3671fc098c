tinycapratio ladder: taps, precharge levels, tap filters and ripple
* ----------------------------------------------------------------------------
* ladder.sp  tcr_ladder taps, filter settling and supply rejection
* ----------------------------------------------------------------------------

.param vsup={vdd} step=100m

* ----------------------------------------------------------------------------
* Supply and ladder
* ----------------------------------------------------------------------------
* The supply steps up by 100 mV at 1 us for the settling figures, which
* keeps each tap's move well above the solver's tolerance.
Vsupply  vdd  0  DC {vsup} AC 1 PWL(0 {vsup} 1u {vsup} 1.001u {vsup + step})

Xladder  vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each filtered and precharge tap carries its channel wire load and the
* gate of a comparator input pair behind its reference switch (40 fF).
Cload_vh_s  vh_s   0  48f
Cload_vl_s  vl_s   0  48f
Cload_vh_r  vh_r   0  48f
Cload_vl_r  vl_r   0  48f
Cload_ph_s  ph_s   0  45f
Cload_pl_s  pl_s   0  45f
Cload_ph_r  ph_r   0  45f
Cload_pl_r  pl_r   0  45f
Cload_hold  vhold  0  15f

.control
set num_threads=1
save v(vdd) v(vh_s) v(vl_s) v(vh_r) v(vl_r) v(ph_s) v(pl_s) v(ph_r) v(pl_r) v(vhold) i(vsupply)

* taps and precharge levels
op
let vh_frac      = v(vh_s) / v(vdd)
let vl_frac      = v(vl_s) / v(vdd)
let hold_frac    = v(vhold) / v(vdd)
let swing_frac   = (v(vh_s) - v(vl_s)) / v(vdd)
let tap_match_uv = max(abs(v(vh_s) - v(vh_r)), abs(v(vl_s) - v(vl_r))) * 1e6
let ph_s_mv      = (v(ph_s) - v(vh_s)) * 1000
let pl_s_mv      = (v(pl_s) - v(vl_s)) * 1000
let ph_r_mv      = (v(ph_r) - v(vh_r)) * 1000
let pl_r_mv      = (v(pl_r) - v(vl_r)) * 1000
let idd_ua       = -i(vsupply) * 1e6
echo "vh_frac = $&vh_frac"
echo "vl_frac = $&vl_frac"
echo "hold_frac = $&hold_frac"
echo "swing_frac = $&swing_frac"
echo "tap_match_uv = $&tap_match_uv"
echo "ph_s_offset_mv = $&ph_s_mv"
echo "pl_s_offset_mv = $&pl_s_mv"
echo "ph_r_offset_mv = $&ph_r_mv"
echo "pl_r_offset_mv = $&pl_r_mv"
echo "idd_ua = $&idd_ua"

* ripple from vdd to each filtered tap
ac lin 1 23meg 23meg
let ripple_vh_s_db = -db(v(vh_s))
let ripple_vl_s_db = -db(v(vl_s))
let ripple_vh_r_db = -db(v(vh_r))
let ripple_vl_r_db = -db(v(vl_r))
let ripple_worst_uv_pp = 20e-3 * max(max(mag(v(vh_s)), mag(v(vl_s))), max(mag(v(vh_r)), mag(v(vl_r)))) * 1e6
echo "ripple_vh_s_db = $&ripple_vh_s_db"
echo "ripple_vl_s_db = $&ripple_vl_s_db"
echo "ripple_vh_r_db = $&ripple_vh_r_db"
echo "ripple_vl_r_db = $&ripple_vl_r_db"
echo "ripple_worst_uv_pp = $&ripple_worst_uv_pp"

* tap levels after the supply step
alterparam vsup={vdd + step}
rusage time
reset
op
let vh_s_final = v(vh_s)
let vl_s_final = v(vl_s)
let vh_r_final = v(vh_r)
let vl_r_final = v(vl_r)

* settling after the supply step
* Each time constant is the time to 63.2% of the tap's final move. The
* measures are new in this plot, so one that fails leaves its name
* undefined and voids the run instead of keeping an older value.
alterparam vsup={vdd}
rusage time
reset
tran 5n 10u 0 5n
let vh_s_target = op1.v(vh_s) + 0.632 * (op2.vh_s_final - op1.v(vh_s))
let vl_s_target = op1.v(vl_s) + 0.632 * (op2.vl_s_final - op1.v(vl_s))
let vh_r_target = op1.v(vh_r) + 0.632 * (op2.vh_r_final - op1.v(vh_r))
let vl_r_target = op1.v(vl_r) + 0.632 * (op2.vl_r_final - op1.v(vl_r))
meas tran tau_vh_s trig at=1.001u targ v(vh_s) val=$&vh_s_target rise=1
meas tran tau_vl_s trig at=1.001u targ v(vl_s) val=$&vl_s_target rise=1
meas tran tau_vh_r trig at=1.001u targ v(vh_r) val=$&vh_r_target rise=1
meas tran tau_vl_r trig at=1.001u targ v(vl_r) val=$&vl_r_target rise=1
let tau_vh_s_us = tau_vh_s * 1e6
let tau_vl_s_us = tau_vl_s * 1e6
let tau_vh_r_us = tau_vh_r * 1e6
let tau_vl_r_us = tau_vl_r * 1e6
echo "tau_vh_s_us = $&tau_vh_s_us"
echo "tau_vl_s_us = $&tau_vl_s_us"
echo "tau_vh_r_us = $&tau_vh_r_us"
echo "tau_vl_r_us = $&tau_vl_r_us"
rusage time
.endc
.end
