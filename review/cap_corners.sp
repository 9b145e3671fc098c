tinycapratio cap corners: on-chip capacitor candidates for the test step
* ----------------------------------------------------------------------------
* cap_corners.sp  capacitance of each candidate step device
* ----------------------------------------------------------------------------
* Each device hangs on its own ideal source with every other terminal on
* vss, and its capacitance is read from the 100 kHz current. MOS and
* varactor caps are read at V_L, mid-swing and V_H and combined by
* Simpson's rule, which gives the charge over the swing that a ramp sees.

.param vsup={vdd}
.param low={0.46 * vsup} mid={0.57 * vsup} high={0.68 * vsup}

Vsupply  vdd  0  {vsup}

* ----------------------------------------------------------------------------
* Metal capacitors, one unit each
* ----------------------------------------------------------------------------
Vmim31      mim31     0  DC {mid} AC 1
Xmim31      mim31     0          sky130_fd_pr__cap_mim_m3_1  W=9.85 L=9.85
Vmim32      mim32     0  DC {mid} AC 1
Xmim32      mim32     0          sky130_fd_pr__cap_mim_m3_2  W=9.85 L=9.85

Vpom3       pom3      0  DC {mid} AC 1
Xpom3       pom3      0  0  0    sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3
Vl1m2       l1m2      0  DC {mid} AC 1
Xl1m2       l1m2      0  0       sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield
Vm2l1       m2l1      0  DC {mid} AC 1
Xm2l1       m2l1      0  0       sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1
Vm3l1       m3l1      0  DC {mid} AC 1
Xm3l1       m3l1      0  0       sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1
Vl1m4       l1m4      0  DC {mid} AC 1
Xl1m4       l1m4      0  0  0    sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4
Vl1m5       l1m5      0  DC {mid} AC 1
Xl1m5       l1m5      0  0  0    sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5
Vm4l1m5     m4l1m5    0  DC {mid} AC 1
Xm4l1m5     m4l1m5    0  0  0    sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5
Vfloat4     float4    0  DC {mid} AC 1
Xfloat4     float4    0  0  0    sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4
Vfinger     finger    0  DC {mid} AC 1
Xfinger     finger    0  0       sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap
Vwaffle     waffle    0  DC {mid} AC 1
Xwaffle     waffle    0  0       sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap
Vpoly5      poly5     0  DC {mid} AC 1
Xpoly5      poly5     0  0       sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield

* ----------------------------------------------------------------------------
* Front-end capacitors at three levels
* ----------------------------------------------------------------------------
* Varactor gate on the node and n-well on vss, so the swing keeps it in
* accumulation. The nfet has source, drain and body on vss.
.subckt varactor_lvt node
Xlvt   node  0  0   sky130_fd_pr__cap_var_lvt  W=5 L=0.5 VM=1
.ends varactor_lvt
.subckt varactor_hvt node
Xhvt   node  0  0   sky130_fd_pr__cap_var_hvt  W=5 L=0.5 VM=1
.ends varactor_hvt
.subckt nmos_gate node
XMgate 0  node  0  0  sky130_fd_pr__nfet_01v8  W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends nmos_gate

Vlvt_low    lvt_low     0  DC {low}  AC 1
Vlvt_mid    lvt_mid     0  DC {mid}  AC 1
Vlvt_high   lvt_high    0  DC {high} AC 1
Xlvt_low    lvt_low     varactor_lvt
Xlvt_mid    lvt_mid     varactor_lvt
Xlvt_high   lvt_high    varactor_lvt

Vhvt_low    hvt_low     0  DC {low}  AC 1
Vhvt_mid    hvt_mid     0  DC {mid}  AC 1
Vhvt_high   hvt_high    0  DC {high} AC 1
Xhvt_low    hvt_low     varactor_hvt
Xhvt_mid    hvt_mid     varactor_hvt
Xhvt_high   hvt_high    varactor_hvt

Vnmos_low   nmos_low    0  DC {low}  AC 1
Vnmos_mid   nmos_mid    0  DC {mid}  AC 1
Vnmos_high  nmos_high   0  DC {high} AC 1
Xnmos_low   nmos_low    nmos_gate
Xnmos_mid   nmos_mid    nmos_gate
Xnmos_high  nmos_high   nmos_gate

.control
ac lin 1 100k 100k
let scale_ff = -1e15 / (2 * pi * 100e3)

* metal
let mim_m3_1_ff   = imag(i(vmim31))   * scale_ff
let mim_m3_2_ff   = imag(i(vmim32))   * scale_ff
let vpp_pom3_ff   = imag(i(vpom3))    * scale_ff
let vpp_l1m2_ff   = imag(i(vl1m2))    * scale_ff
let vpp_m2l1_ff   = imag(i(vm2l1))    * scale_ff
let vpp_m3l1_ff   = imag(i(vm3l1))    * scale_ff
let vpp_l1m4_ff   = imag(i(vl1m4))    * scale_ff
let vpp_l1m5_ff   = imag(i(vl1m5))    * scale_ff
let vpp_m4l1m5_ff = imag(i(vm4l1m5))  * scale_ff
let vpp_float4_ff = imag(i(vfloat4))  * scale_ff
let vpp_finger_ff = imag(i(vfinger))  * scale_ff
let vpp_waffle_ff = imag(i(vwaffle))  * scale_ff
let vpp_poly5_ff  = imag(i(vpoly5))   * scale_ff

* front end, averaged over the swing
let var_lvt_ff = (imag(i(vlvt_low)) + 4 * imag(i(vlvt_mid)) + imag(i(vlvt_high))) / 6 * scale_ff
let var_hvt_ff = (imag(i(vhvt_low)) + 4 * imag(i(vhvt_mid)) + imag(i(vhvt_high))) / 6 * scale_ff
let nmos_gate_ff = (imag(i(vnmos_low)) + 4 * imag(i(vnmos_mid)) + imag(i(vnmos_high))) / 6 * scale_ff

* change across the swing
let var_lvt_swing_pct = (imag(i(vlvt_high)) - imag(i(vlvt_low))) / imag(i(vlvt_mid)) * 100
let nmos_gate_swing_pct = (imag(i(vnmos_high)) - imag(i(vnmos_low))) / imag(i(vnmos_mid)) * 100

echo "mim_m3_1_ff = $&mim_m3_1_ff"
echo "mim_m3_2_ff = $&mim_m3_2_ff"
echo "vpp_pom3_ff = $&vpp_pom3_ff"
echo "vpp_l1m2_ff = $&vpp_l1m2_ff"
echo "vpp_m2l1_ff = $&vpp_m2l1_ff"
echo "vpp_m3l1_ff = $&vpp_m3l1_ff"
echo "vpp_l1m4_ff = $&vpp_l1m4_ff"
echo "vpp_l1m5_ff = $&vpp_l1m5_ff"
echo "vpp_m4l1m5_ff = $&vpp_m4l1m5_ff"
echo "vpp_float4_ff = $&vpp_float4_ff"
echo "vpp_finger_ff = $&vpp_finger_ff"
echo "vpp_waffle_ff = $&vpp_waffle_ff"
echo "vpp_poly5_ff = $&vpp_poly5_ff"
echo "var_lvt_ff = $&var_lvt_ff"
echo "var_hvt_ff = $&var_hvt_ff"
echo "nmos_gate_ff = $&nmos_gate_ff"
echo "var_lvt_swing_pct = $&var_lvt_swing_pct"
echo "nmos_gate_swing_pct = $&nmos_gate_swing_pct"
.endc
.end
