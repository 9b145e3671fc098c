tinycapratio gradient op: currents of the matched source and sink devices
* ----------------------------------------------------------------------------
* gradient_op.sp  source and sink currents at a mid-swing operating point
* ----------------------------------------------------------------------------
* The run folder's core.sp holds tcr_core with its matched fingers behind
* gate offset sources, and a 0 V meter in the drain of each device
* (Vmeter_source_mid_s and so on). Both oscillators have source and sink
* steered on, with each sense port held at mid swing, so the four devices
* carry their ramp currents at once. The currents print with twelve digits,
* because a gradient of 1 uV/um moves them by parts in 10^8.

.param vsup={vdd} level={0.57 * vsup}

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp  tcr_bias

* ----------------------------------------------------------------------------
* Controls at the rails
* ----------------------------------------------------------------------------
Vup_s    up_s   0  {vsup}
Vup_bs   up_bs  0  0
Vdn_s    dn_s   0  {vsup}
Vdn_bs   dn_bs  0  0
Vup_r    up_r   0  {vsup}
Vup_br   up_br  0  0
Vdn_r    dn_r   0  {vsup}
Vdn_br   dn_br  0  0
Vtsel    tsel   0  0
Vtstep   tstep  0  0
Vhold    vhold  0  {0.46 * vsup}
Rpad     elec   electrode  50
Celec    electrode  0  2.0p
Vsense_s sense_s 0 {level}
Vsense_r sense_r 0 {level}

Xcore vdd 0 vbp vbpc vbn vbnc vhold up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+     tsel tstep elec sense_s sense_r tcr_core

.control
set num_threads=1
set numdgt=12
op
rusage time
let source_s_ua = abs(i(v.xcore.vmeter_source_mid_s)) * 1e6
let source_r_ua = abs(i(v.xcore.vmeter_source_mid_r)) * 1e6
let sink_s_ua = abs(i(v.xcore.vmeter_sink_mid_s)) * 1e6
let sink_r_ua = abs(i(v.xcore.vmeter_sink_mid_r)) * 1e6
print source_s_ua source_r_ua sink_s_ua sink_r_ua
.endc
.end
