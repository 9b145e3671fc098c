* ----------------------------------------------------------------------------
* counter_bridges.sp  counter in Icarus between the channel's pins
* ----------------------------------------------------------------------------
* The including deck gives the d_cosim model counter, with the compiled
* counter_cosim of its period count. Every bridge delay is set here,
* because XSPICE would otherwise add 1 ns to each.

* ----------------------------------------------------------------------------
* Oscillators in
* ----------------------------------------------------------------------------
* One threshold at half the supply, 100 ps as for a pad buffer
Aosc  [osc_s osc_r]  [osc_s_d osc_r_d]  osc_bridge
.model osc_bridge adc_bridge(in_low={vsup / 2} in_high={vsup / 2} rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* Output bits from the most significant: en, tsel, tstep, ready, then
* count_s and count_r, each from bit 13 down
Acounter [osc_s_d osc_r_d]
+ [en_d tsel_d tstep_d ready_d
+  cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+  cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0] counter

* ----------------------------------------------------------------------------
* Pins out
* ----------------------------------------------------------------------------
* Full-swing levels with the 1 ns edges of the fixture's control sources,
* sharpened by the kit drivers
Apins [en_d tsel_d tstep_d] [en_in tsel_in tstep_in] pin_bridge
.model pin_bridge dac_bridge(out_low=0 out_high={vsup} t_rise=1n t_fall=1n)

* Words as 0 and 1 V, read by the deck at the end of the run
Awords [ready_d
+  cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+  cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0]
+ [ready
+  count_s13 count_s12 count_s11 count_s10 count_s9 count_s8 count_s7
+  count_s6 count_s5 count_s4 count_s3 count_s2 count_s1 count_s0
+  count_r13 count_r12 count_r11 count_r10 count_r9 count_r8 count_r7
+  count_r6 count_r5 count_r4 count_r3 count_r2 count_r1 count_r0] word_bridge
.model word_bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
