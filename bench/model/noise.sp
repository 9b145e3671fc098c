tinycapratio model noise: comparator threshold noise and ramp current noise
* ----------------------------------------------------------------------------
* noise.sp  comparator and current noise for the model, an estimate
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so both figures come from .noise
* at a static operating point and are estimates. The comparator sits at
* its decision point with its reference on each tap. Each ramp current
* flows into a noiseless 1 kohm held at mid swing, and the sensor's
* voltage is read against the reference's, so the noise of the shared bias
* lines, which cancels in the ratio, drops out.
*
* The comparator's noise is read at stage3, the last linear node before
* the buffer, and referred to its input by the low-frequency gain there,
* so that it counts the bandwidth of the whole amplifying chain.

* KLU breaks .noise, so this deck takes the default sparse solver.
.option sparse

.param vsup={vdd} select=1 charge=1
.param tap={vsup * (0.46 + 0.22 * select)} level={0.57 * vsup}

Vsupply       vdd          0      {vsup}
Vbias_supply  bias_supply  0      {vsup}
Ibias         bias_supply  ibias  5u
Rbias         bias_supply  ibias  100meg

Xbias   vdd 0 ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder vdd 0 vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder

* ----------------------------------------------------------------------------
* Comparator at its decision point
* ----------------------------------------------------------------------------
Cother_h  vh_r  0  30f
Cother_l  vl_r  0  30f
Vinp      inp   0  DC {tap} AC 1
Vsel      sel   0  {select * vsup}
Xcomp     vdd 0 inp vh_s vl_s ph_s pl_s sel vbcmp out tcr_comp
Cout      out   0  11f

* ----------------------------------------------------------------------------
* Core with both oscillators ramping one way
* ----------------------------------------------------------------------------
Vup_s    up_s   0  {charge * vsup}
Vup_bs   up_bs  0  {(1 - charge) * vsup}
Vdn_s    dn_s   0  {(1 - charge) * vsup}
Vdn_bs   dn_bs  0  {charge * vsup}
Vup_r    up_r   0  {charge * vsup}
Vup_br   up_br  0  {(1 - charge) * vsup}
Vdn_r    dn_r   0  {(1 - charge) * vsup}
Vdn_br   dn_br  0  {charge * vsup}
Vtsel    tsel   0  0
Vtstep   tstep  0  0

Xcore vdd 0 vbp vbpc vbn vbnc vhold up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+     tsel tstep elec sense_s sense_r tcr_core

Rpad      elec       electrode  50
Celec     electrode  0          2.0p
Vlevel    level      0          DC {level} AC 0
Rload_s   sense_s    level      1k  noisy=0
Rload_r   sense_r    level      1k  noisy=0

.control
set num_threads=1

* comparator on V_H, then V_L
foreach tap 1 0
  alterparam select=$tap
  reset
  ac dec 1 10k 10k
  let gain = abs(v(xcomp.stage3))
  set gain_value = $&gain
  noise v(xcomp.stage3) Vinp dec 10 10k 10g
  rusage time
  let threshold = onoise_total / $gain_value * 1e6
  if $tap = 1
    echo "stage3_gain_h = $gain_value"
    echo "threshold_h_uv = $&threshold"
  else
    echo "stage3_gain_l = $gain_value"
    echo "threshold_l_uv = $&threshold"
  end
end

* ramp currents, sources then sinks, 100 Hz to 1 MHz
foreach state 1 0
  alterparam charge=$state
  reset
  noise v(sense_s, sense_r) Vlevel dec 10 100 1meg
  rusage time
  let current = onoise_total / 1e3 / sqrt(2) * 1e12
  if $state = 1
    echo "source_noise_pa = $&current"
  else
    echo "sink_noise_pa = $&current"
  end
end
.endc
.end
