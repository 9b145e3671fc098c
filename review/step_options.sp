tinycapratio step options: scaled 100 fF step for three test step designs
* ----------------------------------------------------------------------------
* step_options.sp  scaled electrode step for three test steps
* ----------------------------------------------------------------------------
* Every case is a sensor path on its own source at sense_s, read as
* capacitance from the 100 kHz current. MOS capacitors are not linear, so
* each case is read at five levels across the swing and combined by
* Simpson's rule, which gives the charge per volt that a ramp sees.

.param vsup={vdd}
.param low={0.46 * vsup} high={0.68 * vsup} span={0.22 * vsup}

* ----------------------------------------------------------------------------
* Test step designs
* ----------------------------------------------------------------------------
* Each size makes its step equal to the MIM step at tt. In the blend, about
* 80 fF of MIM rises with the cap corner as far as about 120 fF of
* varactor falls with the process corner, at ss_cold and at ff_hot alike.
.param mos_width=5.25 blend_mim_side=6.25 blend_var_width=5.38

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* ----------------------------------------------------------------------------
* Sensor path
* ----------------------------------------------------------------------------
* Both sensor steering switches are off. With the source steered in, its
* 5 uA flows out through the sense switch, whose resistance then moves
* with the level and reads the electrode 4% large. The reference
* discharges. The electrode sits behind the 50 ohm pad.
.subckt sensor_path sense vdd vbp vbpc vbn vbnc vhold tsel tstep celec=2p
Xcore      vdd 0 vbp vbpc vbn vbnc vhold 0 vdd 0 vdd 0 vdd vdd 0
+          tsel tstep elec sense sense_r                       tcr_core
Rpad       elec       electrode  50
Celectrode electrode  0          {celec}
.ends sensor_path

* Copy of the core's step branch: complement, switch, hold and dummy. It
* hangs on sense, which at 100 kHz is the test plate through the on sense
* switch (a few kohm against about 700 kohm of reactance).
.subckt step_switch vdd plate plate_step vhold tstep
XMTPN   tstep_b     tstep    0           0   sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMTPP   tstep_b     tstep    vdd         vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPSN   plate       tstep    plate_step  0   sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPSP   plate       tstep_b  plate_step  vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMHSN   plate_step  tstep_b  vhold       0   sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMHSP   plate_step  tstep    vhold       vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPDN   plate       tstep_b  plate       0   sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPDP   plate       tstep    plate       vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58
.ends step_switch

* attempt 2: nfet_01v8 gate in inversion, source, drain and body on vss
.subckt mos_step sense vdd vbp vbpc vbn vbnc vhold tstep
Xpath   sense vdd vbp vbpc vbn vbnc vhold vdd 0 sensor_path
Xswitch vdd sense plate_step vhold tstep step_switch
XMcap   0 plate_step 0 0 sky130_fd_pr__nfet_01v8 W={mos_width} L=5 ad={0.29 * mos_width} as={0.29 * mos_width} pd={2 * mos_width + 0.58} ps={2 * mos_width + 0.58}
.ends mos_step

* attempt 3: MIM in parallel with an accumulation varactor, n-well on vss
.subckt blend_step sense vdd vbp vbpc vbn vbnc vhold tstep
Xpath   sense vdd vbp vbpc vbn vbnc vhold vdd 0 sensor_path
Xswitch vdd sense plate_step vhold tstep step_switch
XCmim   plate_step 0   sky130_fd_pr__cap_mim_m3_1 W={blend_mim_side} L={blend_mim_side}
XCvar   plate_step 0 0 sky130_fd_pr__cap_var_lvt  W={blend_var_width} L=0.5 VM=5
.ends blend_step

* ----------------------------------------------------------------------------
* Cases at one level
* ----------------------------------------------------------------------------
* e: electrode 2.0 and 2.1 pF, m: MIM step, a: MOS step, b: blended step,
* each out (0) and in (1)
.subckt case_set vdd vbp vbpc vbn vbnc vhold level=1
Ve0   s_e0  0  DC {level} AC 1
Ve1   s_e1  0  DC {level} AC 1
Vm0   s_m0  0  DC {level} AC 1
Vm1   s_m1  0  DC {level} AC 1
Va0   s_a0  0  DC {level} AC 1
Va1   s_a1  0  DC {level} AC 1
Vb0   s_b0  0  DC {level} AC 1
Vb1   s_b1  0  DC {level} AC 1

Xe0   s_e0  vdd vbp vbpc vbn vbnc vhold 0   0    sensor_path celec=2.0p
Xe1   s_e1  vdd vbp vbpc vbn vbnc vhold 0   0    sensor_path celec=2.1p
Xm0   s_m0  vdd vbp vbpc vbn vbnc vhold vdd 0    sensor_path
Xm1   s_m1  vdd vbp vbpc vbn vbnc vhold vdd vdd  sensor_path
Xa0   s_a0  vdd vbp vbpc vbn vbnc vhold 0        mos_step
Xa1   s_a1  vdd vbp vbpc vbn vbnc vhold vdd      mos_step
Xb0   s_b0  vdd vbp vbpc vbn vbnc vhold 0        blend_step
Xb1   s_b1  vdd vbp vbpc vbn vbnc vhold vdd      blend_step
.ends case_set

Xl0  vdd vbp vbpc vbn vbnc vhold  case_set level={low}
Xl1  vdd vbp vbpc vbn vbnc vhold  case_set level={low + 0.25 * span}
Xl2  vdd vbp vbpc vbn vbnc vhold  case_set level={low + 0.5 * span}
Xl3  vdd vbp vbpc vbn vbnc vhold  case_set level={low + 0.75 * span}
Xl4  vdd vbp vbpc vbn vbnc vhold  case_set level={high}

* one MIM unit for the corner factor
Vunit  unit  0  DC {low} AC 1
XCunit unit  0  sky130_fd_pr__cap_mim_m3_1 W=9.55 L=9.55

.control
ac lin 1 100k 100k

* One unit read by this deck at tt (make step-options, build/step_options/tt).
let mim_unit_tt_ff = 188.18

* Simpson's rule over the five levels, in fF
let scale_ff = -1e15 / (2 * pi * 100e3) / 12
let e0 = (imag(i(v.xl0.ve0)) + 4 * imag(i(v.xl1.ve0)) + 2 * imag(i(v.xl2.ve0)) + 4 * imag(i(v.xl3.ve0)) + imag(i(v.xl4.ve0))) * scale_ff
let e1 = (imag(i(v.xl0.ve1)) + 4 * imag(i(v.xl1.ve1)) + 2 * imag(i(v.xl2.ve1)) + 4 * imag(i(v.xl3.ve1)) + imag(i(v.xl4.ve1))) * scale_ff
let m0 = (imag(i(v.xl0.vm0)) + 4 * imag(i(v.xl1.vm0)) + 2 * imag(i(v.xl2.vm0)) + 4 * imag(i(v.xl3.vm0)) + imag(i(v.xl4.vm0))) * scale_ff
let m1 = (imag(i(v.xl0.vm1)) + 4 * imag(i(v.xl1.vm1)) + 2 * imag(i(v.xl2.vm1)) + 4 * imag(i(v.xl3.vm1)) + imag(i(v.xl4.vm1))) * scale_ff
let a0 = (imag(i(v.xl0.va0)) + 4 * imag(i(v.xl1.va0)) + 2 * imag(i(v.xl2.va0)) + 4 * imag(i(v.xl3.va0)) + imag(i(v.xl4.va0))) * scale_ff
let a1 = (imag(i(v.xl0.va1)) + 4 * imag(i(v.xl1.va1)) + 2 * imag(i(v.xl2.va1)) + 4 * imag(i(v.xl3.va1)) + imag(i(v.xl4.va1))) * scale_ff
let b0 = (imag(i(v.xl0.vb0)) + 4 * imag(i(v.xl1.vb0)) + 2 * imag(i(v.xl2.vb0)) + 4 * imag(i(v.xl3.vb0)) + imag(i(v.xl4.vb0))) * scale_ff
let b1 = (imag(i(v.xl0.vb1)) + 4 * imag(i(v.xl1.vb1)) + 2 * imag(i(v.xl2.vb1)) + 4 * imag(i(v.xl3.vb1)) + imag(i(v.xl4.vb1))) * scale_ff

* steps and scaled errors
let electrode_step_ff = e1 - e0
let mim_step_ff       = m1 - m0
let attempt2_step_ff  = a1 - a0
let attempt3_step_ff  = b1 - b0
let drawn_step_ff = 200
let electrode_drawn_ff = 100
let mim_scaled_error_pct      = (electrode_step_ff / mim_step_ff * drawn_step_ff / electrode_drawn_ff - 1) * 100
let attempt2_scaled_error_pct = (electrode_step_ff / attempt2_step_ff * drawn_step_ff / electrode_drawn_ff - 1) * 100
let attempt3_scaled_error_pct = (electrode_step_ff / attempt3_step_ff * drawn_step_ff / electrode_drawn_ff - 1) * 100
let attempt2_to_mim = attempt2_step_ff / mim_step_ff
let attempt3_to_mim = attempt3_step_ff / mim_step_ff
let mim_factor = -imag(i(vunit)) / (2 * pi * 100e3) * 1e15 / mim_unit_tt_ff

echo "electrode_step_ff = $&electrode_step_ff"
echo "mim_step_ff = $&mim_step_ff"
echo "attempt2_step_ff = $&attempt2_step_ff"
echo "attempt3_step_ff = $&attempt3_step_ff"
echo "mim_scaled_error_pct = $&mim_scaled_error_pct"
echo "attempt2_scaled_error_pct = $&attempt2_scaled_error_pct"
echo "attempt3_scaled_error_pct = $&attempt3_scaled_error_pct"
echo "attempt2_to_mim = $&attempt2_to_mim"
echo "attempt3_to_mim = $&attempt3_to_mim"
echo "mim_factor = $&mim_factor"
.endc
.end
