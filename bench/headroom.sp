tinycapratio headroom: saturation margins at the taps
* ----------------------------------------------------------------------------
* headroom.sp  source, sink and comparator margins at the taps
* ----------------------------------------------------------------------------
* Two operating points. Charging: source steered into the electrode held
* at V_H, comparator inputs at V_H. Discharging: sink steered to the
* electrode held at V_L, comparator inputs at V_L. Margin is |Vds| - |Vdsat|.

.param vsup={vdd} charging=1
.param tap={vsup * (0.46 + 0.22 * charging)}

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* core with the sensor steered by fixed levels
Vup_s   up_s   0  {charging * vsup}
Vup_bs  up_bs  0  {(1 - charging) * vsup}
Vdn_s   dn_s   0  {(1 - charging) * vsup}
Vdn_bs  dn_bs  0  {charging * vsup}
Vup_r   up_r   0  0
Vup_br  up_br  0  {vsup}
Vdn_r   dn_r   0  {vsup}
Vdn_br  dn_br  0  0
Vtsel   tsel   0  0
Vtstep  tstep  0  0
Velec   elec_force  0  {tap}
Rpad    elec_force  elec  50
Xcore vdd 0 vbp vbpc vbn vbnc vhold up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+     tsel tstep elec sense_s sense_r tcr_core

* ----------------------------------------------------------------------------
* Replicas of the sensor source and sink
* ----------------------------------------------------------------------------
* The extracted core renumbers its devices, so they cannot be probed by
* name. Each replica is the same kit device at the same size, with its
* terminals held at copies of the core's nets, and reports the vds and
* vdsat of its original. The model's vds is taken inside the series
* resistance and runs up to 0.6 mV under the net voltages.
Ecopy_vdd           copy_vdd           0  vdd                 0  1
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

* comparator with both inputs at the tap
Vsel  sel       0  {charging * vsup}
Vinp  inp       0  {tap}
Xcomp vdd 0 inp vh_s vl_s ph_s pl_s sel vbcmp out tcr_comp
Cout  out       0  10f

.control
* charging: source pair and comparator input pair
op
rusage time
let source_mv  = (abs(@m.xrp_s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrp_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let cascode_mv = (abs(@m.xrpc_s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpc_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let pair_inp_mv = (@m.xcomp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcomp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let pair_ref_mv = (@m.xcomp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcomp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
echo "source_margin_mv = $&source_mv"
echo "source_cascode_margin_mv = $&cascode_mv"
echo "pair_drain_margin_mv = $&pair_inp_mv"
echo "pair_drain_ref_margin_mv = $&pair_ref_mv"

* discharging: sink pair and comparator tail
alterparam charging=0
reset
op
rusage time
let sink_mv    = (@m.xrn_s.msky130_fd_pr__nfet_01v8[vds] - @m.xrn_s.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let sinkc_mv   = (@m.xrnc_s.msky130_fd_pr__nfet_01v8[vds] - @m.xrnc_s.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let tail_mv    = (@m.xcomp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xm5.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "sink_margin_mv = $&sink_mv"
echo "sink_cascode_margin_mv = $&sinkc_mv"
echo "tail_margin_mv = $&tail_mv"

* the charging figures stay in the first plot, op1
let margins = vector(7)
let margins[0] = op1.source_mv
let margins[1] = op1.cascode_mv
let margins[2] = op1.pair_inp_mv
let margins[3] = op1.pair_ref_mv
let margins[4] = sink_mv
let margins[5] = sinkc_mv
let margins[6] = tail_mv
let least = vecmin(margins)
echo "margin_mv = $&least"
.endc
.end
