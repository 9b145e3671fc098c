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
* count_s and count_r, each from bit 13 down. The words stay on digital
* nodes, which the deck reads after the run.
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
