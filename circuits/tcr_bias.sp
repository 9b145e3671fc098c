* ----------------------------------------------------------------------------
* tcr_bias.sp  bias for core sources, sinks and comparators
* ----------------------------------------------------------------------------

.subckt tcr_bias vdd vss ibias vbp vbpc vbn vbnc vbcmp

* ----------------------------------------------------------------------------
* Input diode
* ----------------------------------------------------------------------------
* Four units of the core sink in two series pairs run at the sink's own
* current density. The resistor joins vbn to the diode and carries no DC,
* so with the sink gates it only filters the bench current's noise.
XMN0A ibias   ibias diode_a vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ core sink unit
XMN0B diode_a ibias vss     vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ core sink unit
XMN0C ibias   ibias diode_b vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ core sink unit
XMN0D diode_b ibias vss     vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ core sink unit
XRN   ibias   vbn   vss         sky130_fd_pr__res_high_po   W=0.69 L=10                                         $ about 6k, gate line filter

* ----------------------------------------------------------------------------
* PMOS reference, 2.5 uA
* ----------------------------------------------------------------------------
* The cascode drain closes the diode loop, so the units sit at the core
* source's drain voltage. Four 52/10 units in two series pairs act as a
* 104/20 device, the core source's density at half its current.
* half-current sink, eight core sink units
XMNRA vbp     vbn   nref_a1 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRB nref_a1 vbn   nref_a2 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRC nref_a2 vbn   nref_a3 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRD nref_a3 vbn   vss     vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRE vbp     vbn   nref_b1 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRF nref_b1 vbn   nref_b2 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRG nref_b2 vbn   nref_b3 vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings
XMNRH nref_b3 vbn   vss     vss sky130_fd_pr__nfet_01v8     W=4    L=13   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ four in series, two strings

* diode stack
XMP0A pref_a  vbp   vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=52   L=10   ad=15.08  as=15.08  pd=104.58 ps=104.58 $ half of core source
XMP0B pref_c  vbp   pref_a  vdd sky130_fd_pr__pfet_01v8_lvt W=52   L=10   ad=15.08  as=15.08  pd=104.58 ps=104.58 $ half of core source
XMP0C pref_b  vbp   vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=52   L=10   ad=15.08  as=15.08  pd=104.58 ps=104.58 $ half of core source
XMP0D pref_c  vbp   pref_b  vdd sky130_fd_pr__pfet_01v8_lvt W=52   L=10   ad=15.08  as=15.08  pd=104.58 ps=104.58 $ half of core source
XMPC0 vbp     vbpc  pref_c  vdd sky130_fd_pr__pfet_01v8_lvt W=3    L=0.5  ad=0.87   as=0.87   pd=6.58  ps=6.58  $ half of core cascode

* ----------------------------------------------------------------------------
* Cascode gates, 0.26 and 0.5 uA
* ----------------------------------------------------------------------------
* Each weak diode sets its cascode's gate one Vgs plus about Vdsat + 80 mV
* from the rail. vbnc hangs off vbp and vbpc off vbn only, so the bias has
* no loop and needs no start-up.
*
* The vbpc diode is a chain of ten minimum units at the cascode's own
* length and flavour. A single long device at the same density spreads
* less than the short cascode from slow to fast silicon, and put the
* source cascode into triode at fast silicon, 1.62 V.
XMNDA vbpc    vbn   nd_a    vss sky130_fd_pr__nfet_01v8     W=0.42 L=11   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ trimmed, margins at 1.62 V, 70 C
XMNDB nd_a    vbn   vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=11   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ doubles length
XMPD0 pc_1    vbpc  vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ cascode length, ten set the density
XMPD1 pc_2    vbpc  pc_1    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD2 pc_3    vbpc  pc_2    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD3 pc_4    vbpc  pc_3    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD4 pc_5    vbpc  pc_4    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD5 pc_6    vbpc  pc_5    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD6 pc_7    vbpc  pc_6    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD7 pc_8    vbpc  pc_7    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD8 pc_9    vbpc  pc_8    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPD9 vbpc    vbpc  pc_9    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chain unit
XMPB  vbnc    vbp   vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=10.4 L=10   ad=3.016  as=3.016  pd=21.38 ps=21.38 $ tenth of core source
XMNBA vbnc    vbnc  diode_c vss sky130_fd_pr__nfet_01v8     W=0.5  L=13.9 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ trimmed, equal margins at 1.62 V, 70 C
XMNBB diode_c vbnc  diode_d vss sky130_fd_pr__nfet_01v8     W=0.5  L=13.9 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ triples length
XMNBC diode_d vbnc  vss     vss sky130_fd_pr__nfet_01v8     W=0.5  L=13.9 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ triples length

* ----------------------------------------------------------------------------
* Comparator bias, 5 uA
* ----------------------------------------------------------------------------
XMPE  cmp_mid vbp   vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=104  L=10   ad=30.16  as=30.16  pd=208.58 ps=208.58 $ core source replica
XMPCE vbcmp   vbpc  cmp_mid vdd sky130_fd_pr__pfet_01v8_lvt W=6    L=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58 $ core cascode replica
XMNE  vbcmp   vbcmp vss     vss sky130_fd_pr__nfet_01v8     W=6    L=1    ad=1.74   as=1.74   pd=12.58 ps=12.58 $ comparator mirror unit

.ends tcr_bias
