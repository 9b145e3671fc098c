tinycapratio comp_input: charge that tcr_comp takes from the node over each ramp
* ----------------------------------------------------------------------------
* comp_input.sp  input capacitance of tcr_comp over the swing
* ----------------------------------------------------------------------------
* The plate ramps between the taps at the slopes of a 3.2 pF and a 2.0 pF
* node, and sel follows it as the latch would, so the reference switching
* is included. The charge drawn over one rising and one falling ramp,
* divided by twice the swing, is the capacitance that the comparator adds
* to the node.

.param vsup={vdd} slope=1.5625e6
.param low={0.46 * vsup} high={0.68 * vsup} ramp={(high - low) / slope}

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* the other comparator's taps carry its reference input
Cother_h  vh_r  0  30f
Cother_l  vl_r  0  30f

* ----------------------------------------------------------------------------
* Plate and select
* ----------------------------------------------------------------------------
* Two whole periods, then the third is measured.
Vplate  plate  0  PWL(0 {low}
+                     {ramp} {high} {2 * ramp} {low}
+                     {3 * ramp} {high} {4 * ramp} {low}
+                     {5 * ramp} {high} {6 * ramp} {low})
Vcharge plate  sense  0
Rsense  sense  inp  2k

Vsel_in sel_in 0  PWL(0 {vsup}
+                     {ramp} {vsup} {ramp + 1n} 0 {2 * ramp} 0 {2 * ramp + 1n} {vsup}
+                     {3 * ramp} {vsup} {3 * ramp + 1n} 0 {4 * ramp} 0 {4 * ramp + 1n} {vsup}
+                     {5 * ramp} {vsup} {5 * ramp + 1n} 0)
Rsel    sel_in sel 2k
Csel    sel    0  4f
Xcomp   vdd 0 inp vh_s vl_s ph_s pl_s sel vbcmp out tcr_comp

* latch input and route
Cout    out    0  11f

.control
set num_threads=1
save i(vcharge)
let capacitance = vector(6)
let index = 0

* charge over the third rising and falling ramps
foreach rate 1.5625e6 2.5e6
  foreach supply 1.62 1.8 1.98
    alterparam vsup=$supply
    alterparam slope=$rate
    reset
    let swing = 0.22 * $supply
    let ramp_s = swing / $rate
    let top = 5 * ramp_s
    let bottom = 6 * ramp_s
    let rise_from = 4 * ramp_s
    let stop = bottom + 5n
    tran 0.2n $&stop 0 1n
    rusage time
    let rise = 0
    let fall = 0
    meas tran rise integ i(vcharge) from=$&rise_from to=$&top
    meas tran fall integ i(vcharge) from=$&top to=$&bottom
    let capacitance[index] = (rise - fall) / (2 * swing) * 1e15
    let index = index + 1
  end
end

* 3.2 pF slope, then 2.0 pF slope
let c_in_1v62_ff = capacitance[0]
let c_in_1v8_ff = capacitance[1]
let c_in_1v98_ff = capacitance[2]
let c_in_shift_ff = capacitance[2] - capacitance[0]
let c_in_fast_1v62_ff = capacitance[3]
let c_in_fast_1v8_ff = capacitance[4]
let c_in_fast_1v98_ff = capacitance[5]
let c_in_fast_shift_ff = capacitance[5] - capacitance[3]
echo "c_in_1v62_ff = $&c_in_1v62_ff"
echo "c_in_1v8_ff = $&c_in_1v8_ff"
echo "c_in_1v98_ff = $&c_in_1v98_ff"
echo "c_in_shift_ff = $&c_in_shift_ff"
echo "c_in_fast_1v62_ff = $&c_in_fast_1v62_ff"
echo "c_in_fast_1v8_ff = $&c_in_fast_1v8_ff"
echo "c_in_fast_1v98_ff = $&c_in_fast_1v98_ff"
echo "c_in_fast_shift_ff = $&c_in_fast_shift_ff"
.endc
.end
