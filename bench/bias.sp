tinycapratio bias: source, sink and comparator currents from the bench 5 uA
* ----------------------------------------------------------------------------
* bias.sp  tcr_bias currents and margins at the taps
* ----------------------------------------------------------------------------

.param vsup={vdd} charging=1 level=0.46
.param tap={level * vsup}

* ----------------------------------------------------------------------------
* Supplies and bench current
* ----------------------------------------------------------------------------
* The bias, the core and the loads each have a supply of their own, so
* that every current is read at its own source.
Vdd_bias      vdd_bias     0        {vsup}
Vdd_core      vdd_core     0        {vsup}
Vdd_load      vdd_load     0        {vsup}
Vbias_supply  bias_supply  0        {vsup}
Ibias         bias_supply  bias_in  5u
Rbias         bias_supply  bias_in  100meg
Vin           bias_in      ibias    0

Xbias  vdd_bias 0 ibias vbp vbpc vbn vbnc vbcmp  tcr_bias

* channel wire loads
Cw_vbp    vbp    0  20f
Cw_vbpc   vbpc   0  20f
Cw_vbn    vbn    0  20f
Cw_vbnc   vbnc   0  20f
Cw_vbcmp  vbcmp  0  30f

* ----------------------------------------------------------------------------
* Core sources and sinks
* ----------------------------------------------------------------------------
* The sensor pair is steered into elec, which is held at the tap. The
* reference pair does the opposite into sense_r, so both pairs conduct
* as in the loop.
Vup_s   up_s   0  {charging * vsup}
Vup_bs  up_bs  0  {(1 - charging) * vsup}
Vdn_s   dn_s   0  {(1 - charging) * vsup}
Vdn_bs  dn_bs  0  {charging * vsup}
Vup_r   up_r   0  {(1 - charging) * vsup}
Vup_br  up_br  0  {charging * vsup}
Vdn_r   dn_r   0  {charging * vsup}
Vdn_br  dn_br  0  {(1 - charging) * vsup}
Vtsel   tsel   0  0
Vtstep  tstep  0  0

Velec     elec     0  {tap}
Vsense_r  sense_r  0  {tap}
Xcore vdd_core 0 vbp vbpc vbn vbnc vhold up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+     tsel tstep elec sense_s sense_r tcr_core

* ----------------------------------------------------------------------------
* Replicas of the sensor source and sink
* ----------------------------------------------------------------------------
* The extracted core renumbers its devices, so they cannot be probed by
* name. Each replica is the same kit device at the same size, with its
* terminals held at copies of the core's nets, and reports the vds and
* vdsat of its original. The model's vds is taken inside the series
* resistance and runs up to 0.6 mV under the net voltages.
Ecopy_vdd           copy_vdd           0  vdd_core            0  1
Ecopy_vbp           copy_vbp           0  vbp                 0  1
Ecopy_vbpc          copy_vbpc          0  vbpc                0  1
Ecopy_vbn           copy_vbn           0  vbn                 0  1
Ecopy_vbnc          copy_vbnc          0  vbnc                0  1
Ecopy_source_mid_s  copy_source_mid_s  0  xcore.source_mid_s  0  1
Ecopy_source_s      copy_source_s      0  xcore.source_s      0  1
Ecopy_sink_mid_s    copy_sink_mid_s    0  xcore.sink_mid_s    0  1
Ecopy_sink_s        copy_sink_s        0  xcore.sink_s        0  1

XRP_s   copy_source_mid_s copy_vbp  copy_vdd          copy_vdd sky130_fd_pr__pfet_01v8_lvt W=104 L=10 ad=30.16 as=30.16 pd=208.58 ps=208.58
XRPC_s  copy_source_s     copy_vbpc copy_source_mid_s copy_vdd sky130_fd_pr__pfet_01v8_lvt W=6   L=0.5 ad=1.74 as=1.74 pd=12.58  ps=12.58
XRN_s   copy_sink_mid_s   copy_vbn  0                 0        sky130_fd_pr__nfet_01v8     W=4  L=13  ad=1.16 as=1.16 pd=8.58  ps=8.58
XRNC_s  copy_sink_s       copy_vbnc copy_sink_mid_s   0        sky130_fd_pr__nfet_01v8     W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Comparators and ladder
* ----------------------------------------------------------------------------
Xladder  vdd_load 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder
Vsel     sel      0  {vsup}
Vinp     inp      0  {tap}
Xcomp_s  vdd_load 0 inp vh_s vl_s ph_s pl_s sel vbcmp cmp_s  tcr_comp
Xcomp_r  vdd_load 0 inp vh_r vl_r ph_r pl_r sel vbcmp cmp_r  tcr_comp
Ccmp_s   cmp_s    0  10f
Ccmp_r   cmp_r    0  10f

.control
set num_threads=1

* source at the low tap
op
rusage time
let in_ua = i(vin) * 1e6
let source_ua_vl = i(velec) * 1e6
let source_ratio_vl = source_ua_vl / in_ua
let cmp_ua = @m.xbias.xmne.msky130_fd_pr__nfet_01v8[id] * 1e6
let cmp_ratio = cmp_ua / in_ua
let tail_ua = @m.xcomp_s.xm5.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_ua = -i(vdd_bias) * 1e6
let cmp_cascode_mv = (abs(@m.xbias.xmpce.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmpce.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "in_ua = $&in_ua"
echo "idd_ua = $&idd_ua"
echo "source_ua_vl = $&source_ua_vl"
echo "source_ratio_vl = $&source_ratio_vl"
echo "cmp_ua = $&cmp_ua"
echo "cmp_ratio = $&cmp_ratio"
echo "tail_ua = $&tail_ua"
echo "cmp_cascode_margin_mv = $&cmp_cascode_mv"

* source at the high tap
alterparam level=0.68
reset
op
rusage time
let source_ua_vh = i(velec) * 1e6
let source_ratio_vh = source_ua_vh / (i(vin) * 1e6)
let source_mv = (abs(@m.xrp_s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrp_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let source_cascode_mv = (abs(@m.xrpc_s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpc_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "source_ua_vh = $&source_ua_vh"
echo "source_ratio_vh = $&source_ratio_vh"
echo "source_margin_mv = $&source_mv"
echo "source_cascode_margin_mv = $&source_cascode_mv"

* sink at the high tap
alterparam charging=0
reset
op
rusage time
let sink_ua_vh = -i(velec) * 1e6
let sink_ratio_vh = sink_ua_vh / (i(vin) * 1e6)
echo "sink_ua_vh = $&sink_ua_vh"
echo "sink_ratio_vh = $&sink_ratio_vh"

* sink at the low tap
alterparam level=0.46
reset
op
rusage time
let sink_ua_vl = -i(velec) * 1e6
let sink_ratio_vl = sink_ua_vl / (i(vin) * 1e6)
let sink_mv = (@m.xrn_s.msky130_fd_pr__nfet_01v8[vds] - @m.xrn_s.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let sink_cascode_mv = (@m.xrnc_s.msky130_fd_pr__nfet_01v8[vds] - @m.xrnc_s.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "sink_ua_vl = $&sink_ua_vl"
echo "sink_ratio_vl = $&sink_ratio_vl"
echo "sink_margin_mv = $&sink_mv"
echo "sink_cascode_margin_mv = $&sink_cascode_mv"
.endc
.end
