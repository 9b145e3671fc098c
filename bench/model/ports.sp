tinycapratio model ports: capacitance at the sense ports in the loop
* ----------------------------------------------------------------------------
* ports.sp  sense-port capacitance of tcr_core for the model
* ----------------------------------------------------------------------------
* Capacitance is read from the AC current of a 1 V source at 100 kHz on
* each sense port, with the port held at mid swing. At that frequency the
* switch resistance moves the reading by well under 0.01%.

.param vsup={vdd} level={0.57 * vsup} tstep_on=0 ac_s=1 ac_r=0 celec=2.0p source_bias=5u

Vsupply  vdd  0  {vsup}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* One diode per line at the channel's current densities, so that the
* bias follows the corner as tcr_bias does.
Ibn    vdd   vbn   5u
XMBN   vbn   vbn   0      0    sky130_fd_pr__nfet_01v8     W=4    L=13  ad=1.16   as=1.16   pd=8.58  ps=8.58
Ibp    vbp   0     {source_bias}
XMBP   vbp   vbp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=104  L=10  ad=30.16  as=30.16  pd=208.58 ps=208.58
Ibpc   vbpc  0     0.26u
XMBPC0 pc_1  vbpc  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC1 pc_2  vbpc  pc_1   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC2 pc_3  vbpc  pc_2   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC3 pc_4  vbpc  pc_3   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC4 pc_5  vbpc  pc_4   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC5 pc_6  vbpc  pc_5   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC6 pc_7  vbpc  pc_6   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC7 pc_8  vbpc  pc_7   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC8 pc_9  vbpc  pc_8   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBPC9 vbpc  vbpc  pc_9   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Ibnc   vdd   vbnc  0.5u
XMBNA  vbnc  vbnc  nc_mid 0    sky130_fd_pr__nfet_01v8     W=0.5  L=19.5 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMBNB  nc_mid vbnc 0      0    sky130_fd_pr__nfet_01v8     W=0.5  L=19.5 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Controls at the rails
* ----------------------------------------------------------------------------
* The source and the sink both feed each node, so both drain nodes load it
* as the switchovers do on average, and only the difference of the two
* currents flows through the sense switch. A sense switch that carries the
* whole ramp current acts as a common-gate stage, and the port then reads
* the electrode 4% high.
Vup_s    up_s   0  {vsup}
Vup_bs   up_bs  0  0
Vdn_s    dn_s   0  {vsup}
Vdn_bs   dn_bs  0  0
Vup_r    up_r   0  {vsup}
Vup_br   up_br  0  0
Vdn_r    dn_r   0  {vsup}
Vdn_br   dn_br  0  0
Vtsel    tsel   0  0
Vtstep   tstep  0  {tstep_on * vsup}
Vhold    vhold  0  {0.46 * vsup}
Rpad     elec   electrode  50
Celec    electrode  0  {celec}

Vsense_s sense_s 0 DC {level} AC {ac_s}
Vsense_r sense_r 0 DC {level} AC {ac_r}

Xcore vdd 0 vbp vbpc vbn vbnc vhold up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+     tsel tstep elec sense_s sense_r tcr_core

.control
set num_threads=1

* Source current trimmed until the sense switch carries no DC current.
* The two currents differ by a few percent between corners, and each
* 0.1 uA through the sense switch moves the reading by about 7 fF.
op
rusage time
let carried_first = i(vsense_s)
alterparam source_bias=4.5u
reset
op
rusage time
let carried_second = i(vsense_s)
let balanced = 5e-6 - 0.5e-6 * op1.carried_first / (op1.carried_first - carried_second)
alterparam source_bias=$&balanced
reset
op
rusage time
let carried_ua = i(vsense_s) * 1e6
let balanced_ua = op2.balanced * 1e6
echo "source_bias_ua = $&balanced_ua"
echo "sense_carried_ua = $&carried_ua"

* sensor with its 2.0 pF electrode, then the reference
ac lin 1 100k 100k
rusage time
let sensor_ff = real(-imag(i(vsense_s)) / (2 * pi * 100e3)) * 1e15
echo "sensor_ff = $&sensor_ff"
alterparam ac_s=0
alterparam ac_r=1
reset
ac lin 1 100k 100k
rusage time
let reference_ff = real(-imag(i(vsense_r)) / (2 * pi * 100e3)) * 1e15
echo "reference_ff = $&reference_ff"
.endc
.end
