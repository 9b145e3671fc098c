tinycapratio mim factor: one cap_mim_m3_1 unit against its typical value
* ----------------------------------------------------------------------------
* mim_factor.sp  MIM unit capacitance over its typical value
* ----------------------------------------------------------------------------

.param vsup={vdd}

Vsupply  vdd   0  {vsup}
Vunit    unit  0  DC {0.46 * vsup} AC 1
XCunit   unit  0  sky130_fd_pr__cap_mim_m3_1 W=9.55 L=9.55

.control
ac lin 1 100k 100k

* Unit read by this deck at tt.
let unit_tt_ff = 188.18

let unit_ff = -imag(i(vunit)) / (2 * pi * 100e3) * 1e15
let mim_factor = unit_ff / unit_tt_ff
echo "unit_ff = $&unit_ff"
echo "mim_factor = $&mim_factor"
.endc
.end
