Counter implementation
======================

1 Flow
------

The reciprocal counter (tcr_counter, rtl/tcr_counter.sv) is placed and
routed by the stock OpenROAD-flow-scripts of $FLOW_HOME on the sky130hd
platform at 100 MHz. flow/run.sh reads the design settings in
flow/config.mk and the constraints in flow/tcr_counter.sdc, runs the flow
up to the final layout, times the routed result at the slow and the fast
corner and prints the figures. Every file that the flow writes goes to
build/flow through WORK_HOME, and nothing is written under $FLOW_HOME or
in the source tree. The flow runs with NUM_CORES = 2. `make flow` runs the
script and then flow/layout_image.py, which writes the picture
doc/tcr_counter_layout.png from the final GDS (a generated file). The
sign-off configuration runs the script as the command bench flow, with no
corners, because the script loads its own Liberty corners. The flow's
`make lvs` fails as installed and is not used.

The flow repairs setup and hold at both corners in one session (CORNERS =
slow fast) with margins of 0.1 ns. Timing repair after clock tree
synthesis runs from flow/post_cts.tcl, which sources the SDC again with
the tree built, so that port budgets count from the mean clock arrival at
the registers (/opt/signoff/sdc.tcl).

2 Corners
---------

The kit's Liberty views stop short of the 1.62 to 1.98 V supply range, so
the nearest view outside it is taken at each end. The views are listed in
the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view of sky130_fd_sc_hd
     - Check
     - Reason
   * - slow
     - ss_n40C_1v60
     - setup, recovery
     - ss at 1.60 V is the nearest view below 1.62 V. At this supply the
       cells are slower cold than hot (0.56 ns of setup slack against
       1.54 ns at ss_100C_1v60).
   * - fast
     - ff_n40C_1v95
     - hold, removal
     - 1.95 V is the kit's highest ff supply. The two ff temperatures
       give the same hold slack within 10 ps.

Each corner is timed in its own openroad session (flow/timing.tcl) on
6_final.odb with the flow's OpenRCX SPEF (6_final.spef, nominal RC). The
SDC sets a derate of 5% on cells and nets, 0.95 early and 1.05 late, and
a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.

3 Constraints
-------------

The port constraints of flow/tcr_counter.sdc are given in the table
below. Input and output budgets count from the mean clock arrival at the
registers.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - clk
     - 10 ns period
     - 100 MHz count clock from the host
   * - rst_n, start, test
     - input delay 0 to 2.0 ns
     - driven from the host's clk domain
   * - osc_s, osc_r
     - max delay 5.0 ns without clock latency, no hold check
     - asynchronous, each reaches only the first flop of its synchronizer
   * - every output
     - output delay 0 to 2.0 ns, 10 fF load
     - read by the host and the channel
   * - every input
     - driven by ``sky130_fd_sc_hd__buf_4``
     -

The oscillator inputs carry a zero input delay on clk only to tie them to
the clock, so that check_setup finds no unconstrained endpoint. Their
bound is the max delay, which keeps both inputs short and alike.

4 Results
---------

The figures below come from flow/run.sh, run as the command bench flow by
the `signoff run signoff/tinycapratio.toml` of the CI run (.ci/run, make
test) on a clean clone of commit 3cb5265. The flow routes with two
threads, and its layout differs slightly from run to run: an earlier run
of the same script read 0.564 ns of setup slack and 461 cells. Violations
are the router's remaining DRC errors plus the nets that fail the antenna
check. The script reads them from the route log, the DRC report and the
route metrics, and fails when these disagree or one is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - DRC and antenna violations
     - 0
     - 0
   * - Setup slack, slow corner (ns)
     - 0.619
     - at least 0
   * - Hold slack, fast corner (ns)
     - 0.159
     - at least 0
   * - Cells after routing, taps and fill excluded
     - 453, and 136 taps
     -
   * - Core area (um2)
     - 10,277 (50.4% used)
     -
   * - Die (um)
     - 106.6 x 106.6
     -

In the CI run the slow corner's worst path runs from the watchdog's low bit
through its 15-bit carry chain to timeout, and on into the overflow flop.
The fast corner's worst path joins the first two flops of a synchronizer
(sync[0] to sync[1]), and the removal check of rst_n follows with
0.230 ns.

The cost of the flow is given in the table below. The machine was shared
with other simulations in every run, so the figures vary by about a third
between runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s)
     - CPU (s)
   * - flow/run.sh by signoff sim
     - 302
     - 398
   * - make flow
     - 300
     - 392
   * - flow/run.sh in the CI run of commit 3cb5265
     - 237
     - 331

About two thirds of the time is routing: pin access takes about 30 s of
wall time in each of global and detailed routing, and the detailed router
needs four iterations to reach zero violations.
