* ----------------------------------------------------------------------------
* tcr_comp.sp  ramp comparator with precharged switched reference
* ----------------------------------------------------------------------------

.subckt tcr_comp vdd vss inp vh vl ph pl sel vbcmp out

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

XM1   drain_inp      inp            tail           vss  sky130_fd_pr__nfet_01v8_lvt W=5    L=0.35  ad=1.45   as=1.45   pd=10.58  ps=10.58        $ small gate, little charge from the taps
XM2   drain_ref      ref            tail           vss  sky130_fd_pr__nfet_01v8_lvt W=5    L=0.35  ad=1.45   as=1.45   pd=10.58  ps=10.58        $ matches XM1
XM3   drain_inp      drain_inp      vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.7   L=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98         $ short diode, drain margin at V_H
XM4   drain_ref      drain_ref      vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.7   L=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98         $ matches XM3
XM5   tail           tail_gate      vss            vss  sky130_fd_pr__nfet_01v8     W=6     L=1     ad=1.74   as=1.74   pd=12.58   ps=12.58    m=2  $ 10 uA tail, low Vdsat for margin at V_L

* Tail gate filter
* Each precharge of the reference input to V_H lifts the tail by 0.3 V, and
* the tail's Cgd kicks its gate. The local capacitor takes that kick and
* the resistor keeps it off the shared vbcmp, where it sped the other
* comparator's V_H decision and locked the oscillators at half a period.
XRT   vbcmp          tail_gate      vss                 sky130_fd_pr__res_high_po   w=0.35  l=99.2                                            $ 100k, tau 100 ns against a 3 ns kick
XCT   tail_gate      vss                                sky130_fd_pr__cap_mim_m3_1  w=22    l=22                                              $ 1 pF, own kick 1 mV

* ----------------------------------------------------------------------------
* Mirror stage
* ----------------------------------------------------------------------------
* Both output branches copy the diode loads, so stage2 and stage3 balance
* at equal input currents whatever the input level. The fold and push-pull
* pull-downs are nfet_01v8_lvt, because the kit scales nfet_01v8 mismatch
* up steeply at small sizes and those devices set most of the offset.

XM6   stage2         drain_ref      vdd            vdd  sky130_fd_pr__pfet_01v8     W=1.4   L=0.15  ad=0.406  as=0.406  pd=3.38   ps=3.38         $ 2x XM4 current
XM7   fold           drain_inp      vdd            vdd  sky130_fd_pr__pfet_01v8     W=1.4   L=0.15  ad=0.406  as=0.406  pd=3.38   ps=3.38         $ matches XM6
XM8   fold           fold           vss            vss  sky130_fd_pr__nfet_01v8_lvt W=0.7   L=0.25  ad=0.203  as=0.203  pd=1.98   ps=1.98         $ lvt, matched
XM9   stage2         fold           vss            vss  sky130_fd_pr__nfet_01v8_lvt W=0.7   L=0.25  ad=0.203  as=0.203  pd=1.98   ps=1.98         $ matches XM8

* ----------------------------------------------------------------------------
* Push-pull stage
* ----------------------------------------------------------------------------

XM10  stage3         drain_inp      vdd            vdd  sky130_fd_pr__pfet_01v8     W=1.4   L=0.15  ad=0.406  as=0.406  pd=3.38   ps=3.38         $ copy of XM7, tracks balance
XM11  stage3         stage2         vss            vss  sky130_fd_pr__nfet_01v8_lvt W=0.7   L=0.25  ad=0.203  as=0.203  pd=1.98   ps=1.98         $ copy of XM8, tracks balance

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

XM12  buffer         stage3         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ small load on stage3
XM13  buffer         stage3         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ trip near mid supply
XM14  out            buffer         vss            vss  sky130_fd_pr__nfet_01v8     W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ drives latch input
XM15  out            buffer         vdd            vdd  sky130_fd_pr__pfet_01v8     W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58         $ matches XM14

* ----------------------------------------------------------------------------
* Select delay chain
* ----------------------------------------------------------------------------

XM16  sel_b          sel            vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM17  sel_b          sel            vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter
XM18  near           sel_b          vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM19  near           sel_b          vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter
XM20  near_1         near           vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM21  near_1         near           vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter
XM26  late           near_1         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM27  late           near_1         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter

* ----------------------------------------------------------------------------
* Precharge pulse delay
* ----------------------------------------------------------------------------

XM28  slow_1         late           vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=6     ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ long channel sets pulse
XM29  slow_1         late           vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=6     ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ wider pfet evens both edges
XM30  slow_2         slow_1         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=6     ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ long channel sets pulse
XM31  slow_2         slow_1         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=6     ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ wider pfet evens both edges
XM32  held_b         slow_2         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM33  held_b         slow_2         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter
XM34  held           held_b         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum inverter
XM35  held           held_b         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum inverter

* ----------------------------------------------------------------------------
* Switch gate logic
* ----------------------------------------------------------------------------

XM40  high_off       near           high_stack     vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ stacked pull-down
XM41  high_stack     held           vss            vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ stacked pull-down
XM42  high_off       near           vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum pull-up
XM43  high_off       held           vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum pull-up
XM44  low_on         near           vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum pull-down
XM45  low_on         held           vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum pull-down
XM46  low_stack      near           vdd            vdd  sky130_fd_pr__pfet_01v8     W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94         $ stacked pull-up
XM47  low_on         held           low_stack      vdd  sky130_fd_pr__pfet_01v8     W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94         $ stacked pull-up
XM48  pre_high_off   late           pre_high_stack vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ stacked pull-down
XM49  pre_high_stack held_b         vss            vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ stacked pull-down
XM50  pre_high_off   late           vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum pull-up
XM51  pre_high_off   held_b         vdd            vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26         $ minimum pull-up
XM52  pre_low_on     late           vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum pull-down
XM53  pre_low_on     held_b         vss            vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum pull-down
XM54  pre_low_stack  late           vdd            vdd  sky130_fd_pr__pfet_01v8     W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94         $ stacked pull-up
XM55  pre_low_on     held_b         pre_low_stack  vdd  sky130_fd_pr__pfet_01v8     W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94         $ stacked pull-up

* ----------------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------------

XM56  ref            high_off       vh             vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ small charge injection
XM57  ref            low_on         vl             vss  sky130_fd_pr__nfet_01v8_lvt W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ lvt conducts at V_L, ss_cold
XM58  ref            pre_high_off   ph             vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ matches vh switch
XM59  ref            pre_low_on     pl             vss  sky130_fd_pr__nfet_01v8_lvt W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ matches vl switch

* ----------------------------------------------------------------------------
* Supply compensation
* ----------------------------------------------------------------------------
* The loop's delay acts as a capacitance common to both nodes, and it falls
* by 16 to 22 fF from 1.62 to 1.98 V, because the swing grows with the
* supply and every stage runs faster. The branch below adds a capacitance
* that grows instead. Its switch has its gate at 8/9 VDD and its source on
* the input, so the hold gate follows the input only below 8/9 VDD less a
* threshold raised by body effect, and the followed share of the swing
* grows with the supply. That level lies below the swing at ss_cold, where
* the gain row has little room, and inside it at tt and ff_hot.

* gate divider
XR60  vdd            switch_gate    vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR61  switch_gate    divider_7      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR62  divider_7      divider_6      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR63  divider_6      divider_5      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR64  divider_5      divider_4      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR65  divider_4      divider_3      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR66  divider_3      divider_2      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR67  divider_2      divider_1      vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string
XR68  divider_1      vss            vss  sky130_fd_pr__res_high_po   w=0.69 l=80                                          $ 37.5k unit, 5 uA string

* switch and hold gate
XM60  inp            switch_gate    hold           vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ minimum, least fixed load on the input
XM61  vss            hold           vss            vss  sky130_fd_pr__nfet_01v8_lvt W=1.5   L=1.5   ad=0.435  as=0.435  pd=3.58   ps=3.58    m=2  $ 36 fF hold gate

.ends
