* ----------------------------------------------------------------------------
* tcr_latch.sp  steering latch and switch drivers
* ----------------------------------------------------------------------------

.subckt tcr_latch vdd vss cmp en up up_b dn dn_b sel osc

* ----------------------------------------------------------------------------
* Charging state
* ----------------------------------------------------------------------------
* A set/reset latch that listens to cmp only while armed. Each toggle
* disarms it for 35 to 90 ns over the corners, which covers the
* comparator's reference switching (precharge, then tap, done within
* 36 ns), because that step can kick cmp the wrong way for a fraction of
* a nanosecond. The next true crossing is at least 140 ns away. en low
* resets at once, armed or not.
XMEN   en_b      en        vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum
XMEP   en_b      en        vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum
XMCN   cmp_b     cmp       vss       vss  sky130_fd_pr__nfet_01v8  W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ with the AOI, about 8 fF on cmp
XMCP   cmp_b     cmp       vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       $ with the AOI, about 8 fF on cmp

* set_b = not (cmp_b and en and armed)
XMS1N  set_b     cmp_b     set_1     vss  sky130_fd_pr__nfet_01v8  W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ stack of three
XMS2N  set_1     armed     set_2     vss  sky130_fd_pr__nfet_01v8  W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ stack of three
XMS3N  set_2     en        vss       vss  sky130_fd_pr__nfet_01v8  W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ stack of three
XMS1P  set_b     cmp_b     vdd       vdd  sky130_fd_pr__pfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ one of three in parallel
XMS2P  set_b     armed     vdd       vdd  sky130_fd_pr__pfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ one of three in parallel
XMS3P  set_b     en        vdd       vdd  sky130_fd_pr__pfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ one of three in parallel

* reset_b = not ((cmp and armed) or en_b)
XMR1N  reset_b   cmp       reset_1   vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ stack of two
XMR2N  reset_1   armed     vss       vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ stack of two
XMR3N  reset_b   en_b      vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum
XMR1P  reset_2   cmp       vdd       vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ parallel pair over en_b
XMR2P  reset_2   armed     vdd       vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ parallel pair over en_b
XMR3P  reset_b   en_b      reset_2   vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ series with the pair

* NAND set/reset latch
XMLAN1 charge    set_b     latch_1   vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ drives split and select
XMLAN2 latch_1   charge_n  vss       vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ drives split and select
XMLAP1 charge    set_b     vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ drives split and select
XMLAP2 charge    charge_n  vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ drives split and select
XMLBN1 charge_n  reset_b   latch_2   vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ light internal node
XMLBN2 latch_2   charge    vss       vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ light internal node
XMLBP1 charge_n  reset_b   vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       $ light internal node
XMLBP2 charge_n  charge    vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       $ light internal node

* ----------------------------------------------------------------------------
* Blanking after each toggle
* ----------------------------------------------------------------------------
* Two long-channel inverters delay the state, then armed = charge xnor
* delayed. Each stage is set by its own current into the next gate, so
* the window tracks the comparator's precharge chain, which is built alike.
XMD1N  delay_1   select_b  vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow stage
XMD1P  delay_1   select_b  vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98          $ as strong as XMD1N
XMD2N  delay_2   delay_1   vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow stage
XMD2P  delay_2   delay_1   vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98          $ as strong as XMD2N
XMD3N  delayed   delay_2   vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ squares the slow edge
XMD3P  delayed   delay_2   vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ squares the slow edge
XMD4N  delayed_b delayed   vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XMD4P  delayed_b delayed   vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum

* armed = not ((charge and delayed_b) or (select_b and delayed))
XMA1N  armed     charge    arm_1     vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI22
XMA2N  arm_1     delayed_b vss       vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI22
XMA3N  armed     select_b  arm_2     vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI22
XMA4N  arm_2     delayed   vss       vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ AOI22
XMA1P  arm_3     charge    vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ AOI22
XMA2P  arm_3     delayed_b vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ AOI22
XMA3P  armed     select_b  arm_3     vdd  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ AOI22
XMA4P  armed     delayed   arm_3     vdd  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ AOI22

* ----------------------------------------------------------------------------
* Matched split
* ----------------------------------------------------------------------------
* The always-on transmission gate stands in for the inverter of the other
* branch, so up and up_b (dn and dn_b) switch within a few ps.
XMAN   charge_b  charge    vss       vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ fans out to two drivers
XMAP   charge_b  charge    vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ fans out to two drivers

XMTN   charge    vdd       charge_tg vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ delay equal to XMAN, XMAP
XMTP   charge    vss       charge_tg vdd  sky130_fd_pr__pfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ delay equal to XMAN, XMAP

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* With en low the source and the sink both sit on their rail dumps, as
* between ramps, and the node reaches vss through the source's own NMOS
* switch and dump. Parking the sink on a node at 0 V instead puts both
* sinks in triode, and taking them out at en kicks vbn by about 20 mV,
* which the bias takes a microsecond to recover.
XMUN   up        charge_b  up_1      vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ NAND with en, 15 fF of switch gates
XMUE   up_1      en        vss       vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ NAND with en
XMUP   up        charge_b  vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ NAND with en
XMUQ   up        en        vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum
XMBN   dn_b      charge_b  dn_b_1    vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ NAND with en, 15 fF of switch gates
XMBE   dn_b_1    en        vss       vss  sky130_fd_pr__nfet_01v8  W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ NAND with en
XMBP   dn_b      charge_b  vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ NAND with en
XMBQ   dn_b      en        vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum

XMVN   up_b      charge_tg vss       vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 15 fF of switch gates
XMVP   up_b      charge_tg vdd       vdd  sky130_fd_pr__pfet_01v8  W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38       $ 15 fF of switch gates
XMDN   dn        charge_tg vss       vss  sky130_fd_pr__nfet_01v8  W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ NOR with en_b, 15 fF of switch gates
XMDE   dn        en_b      vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ static, minimum
XMDP   dn        charge_tg dn_1      vdd  sky130_fd_pr__pfet_01v8  W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18     $ NOR with en_b
XMDQ   dn_1      en_b      vdd       vdd  sky130_fd_pr__pfet_01v8  W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18     $ NOR with en_b

* ----------------------------------------------------------------------------
* Reference select and output
* ----------------------------------------------------------------------------
XMSN   select_b  charge    vss       vss  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ light load on charge
XMSP   select_b  charge    vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ light load on charge

XMLN   sel       select_b  vss       vss  sky130_fd_pr__nfet_01v8  W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86    $ 10 fF of select logic
XMLP   sel       select_b  vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14    $ 10 fF of select logic
XMON   osc       select_b  vss       vss  sky130_fd_pr__nfet_01v8  W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 30 fF of counter and wire
XMOP   osc       select_b  vdd       vdd  sky130_fd_pr__pfet_01v8  W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 30 fF of counter and wire

.ends tcr_latch
