* ----------------------------------------------------------------------------
* tcr_channel.sp  one readout channel, blocks and wire loads
* ----------------------------------------------------------------------------
* Wire loads are estimates for a compact floorplan (about 0.1 fF/um of
* metal 2 at minimum width, stubs to the pins counted). Sensor and
* reference routes are drawn alike, so each pair carries the same load.

.subckt tcr_channel vdd vss ibias elec en tsel tstep osc_s osc_r

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias    vdd vss ibias vbp vbpc vbn vbnc vbcmp                  tcr_bias
Xladder  vdd vss vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold  tcr_ladder
Xcore    vdd vss vbp vbpc vbn vbnc vhold
+        up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+        tsel tstep elec sense_s sense_r                        tcr_core
Xcomp_s  vdd vss sense_s vh_s vl_s ph_s pl_s sel_s vbcmp cmp_s  tcr_comp
Xcomp_r  vdd vss sense_r vh_r vl_r ph_r pl_r sel_r vbcmp cmp_r  tcr_comp
Xlatch_s vdd vss cmp_s en up_s up_bs dn_s dn_bs sel_s osc_s     tcr_latch
Xlatch_r vdd vss cmp_r en up_r up_br dn_r dn_br sel_r osc_r     tcr_latch
Xdecap   vdd vss                                                tcr_decap

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* bias lines
Cw_vbp    vbp    vss  20f
Cw_vbpc   vbpc   vss  20f
Cw_vbn    vbn    vss  20f
Cw_vbnc   vbnc   vss  20f
Cw_vbcmp  vbcmp  vss  30f

* taps and hold
Cw_vh_s   vh_s   vss  8f
Cw_vl_s   vl_s   vss  8f
Cw_vh_r   vh_r   vss  8f
Cw_vl_r   vl_r   vss  8f
Cw_ph_s   ph_s   vss  5f
Cw_pl_s   pl_s   vss  5f
Cw_ph_r   ph_r   vss  5f
Cw_pl_r   pl_r   vss  5f
Cw_vhold  vhold  vss  15f

* sensed plates to comparators
Cw_sense_s  sense_s  vss  6f
Cw_sense_r  sense_r  vss  6f

* comparator to latch
Cw_cmp_s  cmp_s  vss  3f
Cw_cmp_r  cmp_r  vss  3f
Cw_sel_s  sel_s  vss  4f
Cw_sel_r  sel_r  vss  4f

* switch drives
Cw_up_s   up_s   vss  5f
Cw_up_bs  up_bs  vss  5f
Cw_dn_s   dn_s   vss  5f
Cw_dn_bs  dn_bs  vss  5f
Cw_up_r   up_r   vss  5f
Cw_up_br  up_br  vss  5f
Cw_dn_r   dn_r   vss  5f
Cw_dn_br  dn_br  vss  5f

* pins (the electrode route belongs to the pad, which the electrode model includes)
Cw_osc_s  osc_s  vss  10f
Cw_osc_r  osc_r  vss  10f
Cw_en     en     vss  10f
Cw_tsel   tsel   vss  5f
Cw_tstep  tstep  vss  5f
.ends tcr_channel
