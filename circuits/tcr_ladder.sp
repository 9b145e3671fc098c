* ----------------------------------------------------------------------------
* tcr_ladder.sp  threshold ladder, tap filters, precharge and hold
* ----------------------------------------------------------------------------

.subckt tcr_ladder vdd vss vh_s vl_s vh_r vl_r ph_s pl_s ph_r pl_r vhold

* ----------------------------------------------------------------------------
* Main string
* ----------------------------------------------------------------------------
* Fifty equal units put tap_h at exactly 34/50 (0.68 VDD) and tap_l at 23/50
* (0.46 VDD), so the ratios hold at every process, supply and temperature.
XRM01  main_01    vss        vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM02  main_02    main_01    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM03  main_03    main_02    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM04  main_04    main_03    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM05  main_05    main_04    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM06  main_06    main_05    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM07  main_07    main_06    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM08  main_08    main_07    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM09  main_09    main_08    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM10  main_10    main_09    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM11  main_11    main_10    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM12  main_12    main_11    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM13  main_13    main_12    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM14  main_14    main_13    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM15  main_15    main_14    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM16  main_16    main_15    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM17  main_17    main_16    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM18  main_18    main_17    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM19  main_19    main_18    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM20  main_20    main_19    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM21  main_21    main_20    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM22  main_22    main_21    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM23  tap_l      main_22    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM24  main_24    tap_l      vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM25  main_25    main_24    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM26  main_26    main_25    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM27  main_27    main_26    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM28  main_28    main_27    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM29  main_29    main_28    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM30  main_30    main_29    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM31  main_31    main_30    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM32  main_32    main_31    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM33  main_33    main_32    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM34  tap_h      main_33    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM35  main_35    tap_h      vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM36  main_36    main_35    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM37  main_37    main_36    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM38  main_38    main_37    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM39  main_39    main_38    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM40  main_40    main_39    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM41  main_41    main_40    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM42  main_42    main_41    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM43  main_43    main_42    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM44  main_44    main_43    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM45  main_45    main_44    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM46  main_46    main_45    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM47  main_47    main_46    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM48  main_48    main_47    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM49  main_49    main_48    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string
XRM50  vdd        main_49    vss  sky130_fd_pr__res_high_po   w=0.69 l=5.4     $ 3.07k unit, 11.7 uA string

* ----------------------------------------------------------------------------
* Tap filters
* ----------------------------------------------------------------------------
* One RC per comparator on each tap. Each reference input still draws a
* few fC a period through its own resistor, by an amount that follows its
* oscillator's frequency, so the resistor is kept small and the capacitor
* large: the sag then differs between sensor and reference by under 0.02%
* of the swing. lvt gates stay in inversion down to V_L at ss, 0 C.
XRFHS  tap_h      vh_s       vss  sky130_fd_pr__res_high_po   w=0.35 l=24.8    $ 25k, tau 0.7 to 1.2 us with the ladder
XRFLS  tap_l      vl_s       vss  sky130_fd_pr__res_high_po   w=0.35 l=24.8    $ 25k, tau 0.7 to 1.2 us with the ladder
XRFHR  tap_h      vh_r       vss  sky130_fd_pr__res_high_po   w=0.35 l=24.8    $ 25k, tau 0.7 to 1.2 us with the ladder
XRFLR  tap_l      vl_r       vss  sky130_fd_pr__res_high_po   w=0.35 l=24.8    $ 25k, tau 0.7 to 1.2 us with the ladder

XCFHS  vss        vh_s       vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  $ 6.6 pF gate
XCFLS  vss        vl_s       vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  $ 6.6 pF gate
XCFHR  vss        vh_r       vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  $ 6.6 pF gate
XCFLR  vss        vl_r       vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2  $ 6.6 pF gate

* ----------------------------------------------------------------------------
* Sensor precharge divider
* ----------------------------------------------------------------------------
* Same 16/11/23 split as the main string in three long segments, with
* lengths set for the heads, so ph and pl sit within 0.02 mV of the taps.
XRPS1  pl_s       vss        vss  sky130_fd_pr__res_high_po   w=0.69 l=880.1   $ 23 units, 2 uA, 200k Thevenin
XRPS2  ph_s       pl_s       vss  sky130_fd_pr__res_high_po   w=0.69 l=420.3   $ 11 units
XRPS3  vdd        ph_s       vss  sky130_fd_pr__res_high_po   w=0.69 l=611.9   $ 16 units

XCPHS  ph_s       vss             sky130_fd_pr__cap_mim_m3_1  w=14 l=14        $ 0.4 pF local reservoir
XCPLS  pl_s       vss             sky130_fd_pr__cap_mim_m3_1  w=14 l=14        $ 0.4 pF local reservoir

* ----------------------------------------------------------------------------
* Reference precharge divider
* ----------------------------------------------------------------------------
XRPR1  pl_r       vss        vss  sky130_fd_pr__res_high_po   w=0.69 l=880.1   $ 23 units, 2 uA, 200k Thevenin
XRPR2  ph_r       pl_r       vss  sky130_fd_pr__res_high_po   w=0.69 l=420.3   $ 11 units
XRPR3  vdd        ph_r       vss  sky130_fd_pr__res_high_po   w=0.69 l=611.9   $ 16 units

XCPHR  ph_r       vss             sky130_fd_pr__cap_mim_m3_1  w=14 l=14        $ 0.4 pF local reservoir
XCPLR  pl_r       vss             sky130_fd_pr__cap_mim_m3_1  w=14 l=14        $ 0.4 pF local reservoir

* ----------------------------------------------------------------------------
* Hold string
* ----------------------------------------------------------------------------
* Held capacitors dump up to 1.3 pC here when they leave the loop, so this
* string never shares a node with the comparators' taps.
XRH1   vhold      vss        vss  sky130_fd_pr__res_high_po   w=0.69 l=588.1   $ 23 units of 12k, 3 uA string
XRH2   vdd        vhold      vss  sky130_fd_pr__res_high_po   w=0.69 l=690.6   $ 27 units

XCH1   vhold      vss             sky130_fd_pr__cap_mim_m3_1  w=30 l=30        $ 3.6 pF, 1.3 pC dump moves it 0.2 V
XCH2   vhold      vss             sky130_fd_pr__cap_mim_m3_1  w=30 l=30        $ 3.6 pF, 1.3 pC dump moves it 0.2 V

.ends tcr_ladder
