* ----------------------------------------------------------------------------
* tcr_core.sp  matched sources, sinks, switches and capacitors
* ----------------------------------------------------------------------------

.subckt tcr_core vdd vss vbp vbpc vbn vbnc vhold
+ up_s up_bs dn_s dn_bs up_r up_br dn_r dn_br
+ tsel tstep elec sense_s sense_r

* ----------------------------------------------------------------------------
* Test control complements
* ----------------------------------------------------------------------------
XMTSN   tsel_b       tsel    vss          vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum inverter
XMTSP   tsel_b       tsel    vdd          vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum inverter
XMTPN   tstep_b      tstep   vss          vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum inverter
XMTPP   tstep_b      tstep   vdd          vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum inverter

* Dumps go to the rails, so the drain charge that each switchover moves
* scales with the supply like the swing. Keep source_* and sink_* small,
* because that charge counts about twice their capacitance at the node.

* ----------------------------------------------------------------------------
* Sensor source and sink
* ----------------------------------------------------------------------------
XMP_sA  source_mid_s vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_sB  source_mid_s vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_sC  source_mid_s vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_sD  source_mid_s vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMPC_s  source_s     vbpc    source_mid_s vdd sky130_fd_pr__pfet_01v8_lvt W=6    L=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58 $ Vdsat under 0.16 V, small drain
XMN_sA  sink_mid_s   vbn     vss          vss sky130_fd_pr__nfet_01v8     W=2    L=13   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half of 52 um2 for 0.25% sigma
XMN_sB  sink_mid_s   vbn     vss          vss sky130_fd_pr__nfet_01v8     W=2    L=13   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half of 52 um2 for 0.25% sigma
XMNC_s  sink_s       vbnc    sink_mid_s   vss sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ Vdsat 0.1 V, small drain

* steering
XMUS_sN source_s     up_s    ramp_s       vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, conducts near V_L
XMUS_sP source_s     up_bs   ramp_s       vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ under 40 mV at V_H
XMDS_sN ramp_s       dn_s    sink_s       vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, conducts near V_L
XMDS_sP ramp_s       dn_bs   sink_s       vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ conducts near V_H

* rail dumps
XMUD_s  source_s     up_bs   vss          vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, limits overlap
XMDD_s  sink_s       dn_s    vdd          vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, limits overlap

* ----------------------------------------------------------------------------
* Reference source and sink
* ----------------------------------------------------------------------------
XMP_rA  source_mid_r vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_rB  source_mid_r vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_rC  source_mid_r vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMP_rD  source_mid_r vbp     vdd          vdd sky130_fd_pr__pfet_01v8_lvt W=26   L=10   ad=7.54   as=7.54   pd=52.58 ps=52.58 $ quarter of 1040 um2, Vdsat for 1.62 V
XMPC_r  source_r     vbpc    source_mid_r vdd sky130_fd_pr__pfet_01v8_lvt W=6    L=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58 $ Vdsat under 0.16 V, small drain
XMN_rA  sink_mid_r   vbn     vss          vss sky130_fd_pr__nfet_01v8     W=2    L=13   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half of 52 um2 for 0.25% sigma
XMN_rB  sink_mid_r   vbn     vss          vss sky130_fd_pr__nfet_01v8     W=2    L=13   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ half of 52 um2 for 0.25% sigma
XMNC_r  sink_r       vbnc    sink_mid_r   vss sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ Vdsat 0.1 V, small drain

* steering
XMUS_rN source_r     up_r    ramp_r       vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, conducts near V_L
XMUS_rP source_r     up_br   ramp_r       vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ under 40 mV at V_H
XMDS_rN ramp_r       dn_r    sink_r       vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, conducts near V_L
XMDS_rP ramp_r       dn_br   sink_r       vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ conducts near V_H

* rail dumps
XMUD_r  source_r     up_br   vss          vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, limits overlap
XMDD_r  sink_r       dn_r    vdd          vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, limits overlap

* ----------------------------------------------------------------------------
* Sensor paths
* ----------------------------------------------------------------------------
* Force switches carry the ramp current and sense switches carry none, so
* the comparator sees the capacitor's own plate.

* electrode
XMFEN   ramp_s       tsel_b  elec         vss sky130_fd_pr__nfet_01v8_lvt W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ 5 uA, sized for junctions
XMFEP   ramp_s       tsel    elec         vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 5 uA, sized for junctions
XMSEN   sense_s      tsel_b  elec         vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sense lag under 0.2 ns
XMSEP   sense_s      tsel    elec         vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sense lag under 0.2 ns
XMHEN   elec         tsel    vhold        vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XMHEP   elec         tsel_b  vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static

* test MIM, equal to the electrode paths
XMFTN   ramp_s       tsel    plate_test   vss sky130_fd_pr__nfet_01v8_lvt W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ equal to electrode force
XMFTP   ramp_s       tsel_b  plate_test   vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ equal to electrode force
XMSTN   sense_s      tsel    plate_test   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ equal to electrode sense
XMSTP   sense_s      tsel_b  plate_test   vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ equal to electrode sense
XMHTN   plate_test   tsel_b  vhold        vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XMHTP   plate_test   tsel    vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static

* step MIM
XMPSN   plate_test   tstep   plate_step   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lag offsets own junction
XMPSP   plate_test   tstep_b plate_step   vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ lag offsets own junction
XMHSN   plate_step   tstep_b vhold        vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static
XMHSP   plate_step   tstep   vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static

* An on switch adds its channel, about 7 fF, to the plate. This dummy pair
* holds the same channel on plate_test while the step is out, so the step
* reads as its MIM and not as MIM plus channel.
XMPDN   plate_test   tstep_b plate_test   vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ equal to XMPSN
XMPDP   plate_test   tstep   plate_test   vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ equal to XMPSP

* ----------------------------------------------------------------------------
* Reference paths
* ----------------------------------------------------------------------------
* Force and sense are held on. The off dummies give ramp_r, sense_r and
* plate_ref the junctions and leakage that the idle sensor switches put
* on ramp_s, sense_s and elec.

XMFRN   ramp_r       vdd     plate_ref    vss sky130_fd_pr__nfet_01v8_lvt W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ equal to electrode force
XMFRP   ramp_r       vss     plate_ref    vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ equal to electrode force
XMSRN   sense_r      vdd     plate_ref    vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ equal to electrode sense
XMSRP   sense_r      vss     plate_ref    vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ equal to electrode sense

* dummies
XMFDN   ramp_r       vss     vhold        vss sky130_fd_pr__nfet_01v8_lvt W=0.7  L=0.15 ad=0.203  as=0.203  pd=1.98  ps=1.98  $ idle test force
XMFDP   ramp_r       vdd     vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ idle test force
XMSDN   sense_r      vss     vhold        vss sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ idle test sense
XMSDP   sense_r      vdd     vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ idle test sense
XMHDN   plate_ref    vss     vhold        vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ idle electrode hold
XMHDP   plate_ref    vdd     vhold        vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ idle electrode hold

* ----------------------------------------------------------------------------
* Capacitors, 0.2 pF cap_mim_m3_1 units
* ----------------------------------------------------------------------------
* Units are drawn 9.55 um square, not 9.85, because extraction adds about
* 12 fF of edge and strap capacitance to each, and the reference must read
* 2.0 pF against the electrode. The schematic view adds that capacitance
* from circuits/tcr_core_wires.sp (make schematic).
XCR01   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR02   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR03   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR04   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR05   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR06   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR07   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR08   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR09   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit
XCR10   plate_ref    vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ reference unit

XCT01   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT02   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT03   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT04   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT05   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT06   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT07   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT08   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT09   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit
XCT10   plate_test   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ test unit

XCS01   plate_step   vss                      sky130_fd_pr__cap_mim_m3_1  W=9.55 L=9.55                                       $ step unit

.ends tcr_core
