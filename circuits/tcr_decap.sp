* ----------------------------------------------------------------------------
* tcr_decap.sp  damped supply decoupling for the channel
* ----------------------------------------------------------------------------

.subckt tcr_decap vdd vss

* ----------------------------------------------------------------------------
* Damped MOS bank, about 28 pF
* ----------------------------------------------------------------------------
* The simulator gives the bank's channels no series resistance, so a poly
* resistor in series sets the damping. About 12 ohm against sqrt(L / C) of
* about 7 ohm for a 1.5 nH bond wire keeps the supply from ringing at each
* latch edge, which would also cost the transients many short steps.
XRD  vdd  damp  vss  sky130_fd_pr__res_high_po       w=5.73 l=0.5  m=8                                       $ 100 ohm each, 12 ohm in all
XMD  vss  damp  vss  vss  sky130_fd_pr__nfet_01v8     W=5    L=10   ad=1.45  as=1.45  pd=10.58  ps=10.58  m=71  $ 3550 um2 of gate

.ends tcr_decap
