tinycapratio latch: toggle delay, blanking and enable of the steering latch
* ----------------------------------------------------------------------------
* latch.sp  tcr_latch delays, blanking window and en low
* ----------------------------------------------------------------------------

.param vsup={vdd}

* ----------------------------------------------------------------------------
* Supply and latch
* ----------------------------------------------------------------------------
Vsupply  supply  0    {vsup}
Rsupply  supply  vdd  1

Xlatch  vdd 0 cmp en up up_b dn dn_b sel osc  tcr_latch

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
.subckt bench_driver vdd vss in out
XMn1 mid in  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* en rises at 20 ns and falls at 600 ns. cmp toggles at 200 and 400 ns,
* each toggle followed 15 ns later by a 5 ns opposing kick that the
* blanking must ignore, and toggles twice more while en is low. Toggles
* are 200 ns apart, because the longest window is about 90 ns.
Ven_in   en_in   0  PWL(0 0 20n 0 21n {vsup} 600n {vsup} 601n 0)
Vcmp_in  cmp_in  0  PWL(0 0
+                       200n 0       201n {vsup}
+                       215n {vsup}  216n 0       220n 0       221n {vsup}
+                       400n {vsup}  401n 0
+                       415n 0       416n {vsup}  420n {vsup}  421n 0
+                       650n 0       651n {vsup}
+                       700n {vsup}  701n 0)
Xen_drive   vdd 0 en_in   en   bench_driver
Xcmp_drive  vdd 0 cmp_in  cmp  bench_driver

* ----------------------------------------------------------------------------
* Steering switches of one oscillator
* ----------------------------------------------------------------------------
* Sizes as in tcr_core. The capacitor node is held at mid swing and the
* source and sink cascodes are 5 uA currents, so every gate sits at its
* loop bias.
Vramp    ramp    0       {0.57 * vsup}
Isource  vdd     source  5u
Isink    sink    0       5u

XMUS_N  source  up    ramp  0    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUS_P  source  up_b  ramp  vdd  sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMDS_N  ramp    dn    sink  0    sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS_P  ramp    dn_b  sink  vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMUD    source  up_b  0     0    sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDD    sink    dn    vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire and pin loads
* ----------------------------------------------------------------------------
* channel routes
Cw_up      up    0  5f
Cw_up_b    up_b  0  5f
Cw_dn      dn    0  5f
Cw_dn_b    dn_b  0  5f
Cw_cmp     cmp   0  3f
Cw_en      en    0  10f

* comparator select logic, counter input and route
Cload_sel  sel   0  10f
Cload_osc  osc   0  30f

.control
set num_threads=1
save v(supply) v(cmp) v(en) v(up) v(up_b) v(dn) v(dn_b) v(xlatch.armed)

* corner supply first, then both supply ends
foreach index 0 1 2
  set suffix = ""
  if $index = 1
    set suffix = "_1v62"
    alterparam vsup=1.62
    reset
  end
  if $index = 2
    set suffix = "_1v98"
    alterparam vsup=1.98
    reset
  end
  tran 0.05n 750n 0 5n
  rusage time
  let half = v(supply)[0] / 2

  * Each measure writes to /dev/null, so that only the figures echoed
  * below are judged. A measure that fails still reports an error.

  * release from en low, then reset and set toggles
  meas tran en_release   trig v(en)  val=$&half rise=1          targ v(up_b) val=$&half fall=1        > /dev/null
  meas tran reset_up     trig v(cmp) val=$&half rise=1 td=190n  targ v(up) val=$&half fall=1 td=190n  > /dev/null
  meas tran reset_dn     trig v(cmp) val=$&half rise=1 td=190n  targ v(dn) val=$&half rise=1 td=190n  > /dev/null
  meas tran set_up       trig v(cmp) val=$&half fall=1 td=390n  targ v(up) val=$&half rise=1 td=390n  > /dev/null
  meas tran set_dn       trig v(cmp) val=$&half fall=1 td=390n  targ v(dn) val=$&half fall=1 td=390n  > /dev/null
  meas tran en_disable   trig v(en)  val=$&half fall=1          targ v(up_b) val=$&half rise=1 td=590n > /dev/null

  * blanking, from each toggle until armed again
  meas tran blank_reset  trig v(up)  val=$&half fall=1 td=190n  targ v(xlatch.armed) val=$&half rise=1 td=190n  > /dev/null
  meas tran blank_set    trig v(up)  val=$&half rise=1 td=390n  targ v(xlatch.armed) val=$&half rise=1 td=390n  > /dev/null

  * A kick that got through would toggle up, and the next armed cmp level
  * would toggle it back, so any excursion of up counts.
  meas tran kick_reset   max v(up) from=210n to=350n  > /dev/null
  meas tran kick_set     min v(up) from=410n to=550n  > /dev/null

  * idle state held while cmp toggles under en low: both sources on their
  * dumps (up_b and dn_b high, dn low) and the source's NMOS switch on (up high)
  meas tran up_min       min v(up)   from=620n to=750n  > /dev/null
  meas tran up_b_min     min v(up_b) from=620n to=750n  > /dev/null
  meas tran dn_max       max v(dn)   from=620n to=750n  > /dev/null
  meas tran dn_b_min     min v(dn_b) from=620n to=750n  > /dev/null

  let delay_set_up    = set_up * 1e9
  let delay_set_dn    = set_dn * 1e9
  let delay_reset_up  = reset_up * 1e9
  let delay_reset_dn  = reset_dn * 1e9
  let release_ns      = en_release * 1e9
  let disable_ns      = en_disable * 1e9
  let blank_set_ns    = blank_set * 1e9
  let blank_reset_ns  = blank_reset * 1e9
  let kick_flips      = (kick_reset gt half) + (kick_set lt half)

  * later output of each toggle, shorter of the two windows
  let delay_set = delay_set_up
  if delay_set_dn gt delay_set_up
    let delay_set = delay_set_dn
  end
  let delay_reset = delay_reset_up
  if delay_reset_dn gt delay_reset_up
    let delay_reset = delay_reset_dn
  end
  let blank = blank_set_ns
  if blank_reset_ns lt blank_set_ns
    let blank = blank_reset_ns
  end

  * worst distance of an output from its idle level
  let supply_v = v(supply)[0]
  let deviations = vector(4)
  let deviations[0] = supply_v - up_min
  let deviations[1] = supply_v - up_b_min
  let deviations[2] = dn_max
  let deviations[3] = supply_v - dn_b_min
  let en_low_error = vecmax(deviations) * 1000

  echo "delay_set{$suffix}_ns = $&delay_set"
  echo "delay_reset{$suffix}_ns = $&delay_reset"
  echo "delay_set_up{$suffix}_ns = $&delay_set_up"
  echo "delay_set_dn{$suffix}_ns = $&delay_set_dn"
  echo "delay_reset_up{$suffix}_ns = $&delay_reset_up"
  echo "delay_reset_dn{$suffix}_ns = $&delay_reset_dn"
  echo "blank{$suffix}_ns = $&blank"
  echo "blank_set{$suffix}_ns = $&blank_set_ns"
  echo "blank_reset{$suffix}_ns = $&blank_reset_ns"
  echo "en_release{$suffix}_ns = $&release_ns"
  echo "en_disable{$suffix}_ns = $&disable_ns"
  echo "kick_flips{$suffix} = $&kick_flips"
  echo "en_low_error{$suffix}_mv = $&en_low_error"
end
.endc
.end
