tinycapratio taps: filtered tap sag in the running channel
* ----------------------------------------------------------------------------
* taps.sp  tap sag and swing difference, 3.2 pF electrode
* ----------------------------------------------------------------------------
* The sensor runs at 3.2 pF and the reference at 2.0 pF, so each comparator
* draws its reference input's charge at its own frequency. The taps are
* read with en low (idle) and averaged over the last 2 us of an 8 us run.

.include ../bench/fixture.sp
.param celec=3.2p
Vsupply supply 0 DC {vsup}

.control
save v(xchannel.vl_s) v(xchannel.vl_r) v(xchannel.vh_s) v(xchannel.vh_r)
tran 0.5n 8u 0 1n

* idle, before en
meas tran vl_s_idle avg v(xchannel.vl_s) from=20n to=90n
meas tran vl_r_idle avg v(xchannel.vl_r) from=20n to=90n
meas tran vh_s_idle avg v(xchannel.vh_s) from=20n to=90n
meas tran vh_r_idle avg v(xchannel.vh_r) from=20n to=90n

* running
meas tran vl_s_run avg v(xchannel.vl_s) from=6u to=8u
meas tran vl_r_run avg v(xchannel.vl_r) from=6u to=8u
meas tran vh_s_run avg v(xchannel.vh_s) from=6u to=8u
meas tran vh_r_run avg v(xchannel.vh_r) from=6u to=8u

let sag_vl_s_uv = (vl_s_run - vl_s_idle) * 1e6
let sag_vl_r_uv = (vl_r_run - vl_r_idle) * 1e6
let sag_vh_s_uv = (vh_s_run - vh_s_idle) * 1e6
let sag_vh_r_uv = (vh_r_run - vh_r_idle) * 1e6
let swing_difference_pct = ((vh_s_run - vl_s_run) / (vh_r_run - vl_r_run) - 1) * 100
echo "sag_vl_s_uv = $&sag_vl_s_uv"
echo "sag_vl_r_uv = $&sag_vl_r_uv"
echo "sag_vh_s_uv = $&sag_vh_s_uv"
echo "sag_vh_r_uv = $&sag_vh_r_uv"
echo "swing_difference_pct = $&swing_difference_pct"
.endc
.end
