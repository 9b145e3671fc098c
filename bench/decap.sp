tinycapratio decap: supply impedance with the bond wire
* ----------------------------------------------------------------------------
* decap.sp  damping of the bond-wire supply by tcr_decap
* ----------------------------------------------------------------------------
* The fixture's bond wire (1.5 nH, 0.3 ohm) feeds tcr_decap alone. The
* figures are the peak of the supply transfer from the board to the pin and
* the droop and overshoot at the pin for one latch edge (1.5 mA for 50 ps).

.param vsup={vdd}
Vboard   board  0    DC {vsup} AC 1
Rbond    board  bond 0.3
Lbond    bond   pin  1.5n
Xdecap   pin    0    tcr_decap
Iedge    pin    0    DC 0 PULSE(0 1.5m 10n 50p 50p 50p 1)

.control
ac dec 40 1meg 10g
meas ac peak_gain max vm(pin)
meas ac peak_mhz max_at vm(pin)
let peak_mhz = peak_mhz / 1e6
echo "peak_gain = $&peak_gain"
echo "peak_mhz = $&peak_mhz"

tran 5p 30n
let settled = v(pin)[0]
meas tran pin_low min v(pin) from=10n to=30n
meas tran pin_high max v(pin) from=10.3n to=30n
let droop_mv = (settled - pin_low) * 1e3
let overshoot_mv = (pin_high - settled) * 1e3
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
