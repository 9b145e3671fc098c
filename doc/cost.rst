Simulation cost
===============

1 Method
--------

Every sign-off deck calls ``rusage time`` after each analysis, so its
run.log holds one line ``Total analysis time (seconds)`` an analysis, the
CPU time of that analysis in its one ngspice thread. `make cost`
(tinycapratio/cost.py) sums those lines for every run folder of the last
`signoff run` of each configuration in signoff/, planted faults included,
and fails on a run.log that has none. Netlist parsing and the post steps
are not counted, and take a few seconds a run.

2 Transient settings
--------------------

Each channel transient keeps reltol = 1e-4 and a 1 ns maximum step. The
timestep review run (review/timestep.sp, `make timestep` at tt) reads the
2.6 pF channel for 3 us at each setting below and compares every rising
edge with a run at reltol = 1e-5 and a 0.25 ns maximum step. The table
below gives its figures, from a run of commit 40fdabb with other
simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - CPU (s)
     - Largest edge error (ns)
   * - reltol 1e-5, 0.25 ns (reference)
     - 20,068
     - 114.7
     - 0
   * - reltol 1e-4, 1 ns (sign-off)
     - 6,399
     - 42.6
     - 0.039
   * - reltol 1e-4, 2 ns
     - 5,117
     - 39.6
     - 0.150
   * - reltol 2e-4, 1 ns
     - 5,035
     - 38.2
     - 0.410
   * - reltol 1e-4, chgtol 1e-13, 1 ns
     - 5,401
     - 45.5
     - 0.106
   * - reltol 1e-4, 1 ns, device bypass
     - 37,089
     - 195.1
     - 3.896
   * - reltol 1e-4, 1 ns, Gear integration
     - 8,445
     - 63.8
     - 0.032

Only the sign-off setting and Gear integration keep every edge within
0.05 ns, and Gear takes 50% more CPU. A longer maximum step or a looser
tolerance saves 7 to 10% of the CPU and misplaces single switchovers by
0.1 to 0.4 ns. Device bypass takes almost six times the points and places
edges 3.9 ns late. No simulator setting therefore cuts the cost, which
follows the channel's devices and the time points of its switchovers.

3 Cost of each deck
-------------------

The table below gives the analysis time of each deck of every
configuration in signoff/ at each corner, from the CI run (.ci/run, make
test) on a clean clone of commit 7d6451a on 2026-12-21, which took 37 min
on 8 cores with nothing else on the machine. That run's own `make cost`
stopped on the bench name headroom, which two configurations now share,
so the table was printed by `make cost` of commit cc59b11, which names
each deck by its configuration, over the same run folders. The offset
deck's row sums its 20 seeds, and a row under a fault is the planted
fault's rerun. A command bench counts the decks that it runs (model) or
the CPU time of its tools (Icarus for counter and reset, OpenROAD for
flow).

.. list-table::
   :header-rows: 1

   * - Deck
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - ss_cold_rc_low (s)
     - ss_hot_rc_high (s)
     - ss_hot_rc_low (s)
     - ff_hot_low_supply (s)
     - Total (min)
   * - core: core
     - 0
     - 0
     - 0
     -
     -
     -
     -
     - 0.0
   * - crossings: headroom
     -
     -
     -
     -
     - 0
     -
     - 0
     - 0.0
   * - crossings: supply
     -
     -
     -
     - 454
     - 427
     - 447
     -
     - 22.1
   * - faults: counter
     - 11
     -
     -
     -
     -
     -
     -
     - 0.2
   * - faults: headroom
     -
     - 0
     -
     -
     -
     -
     -
     - 0.0
   * - faults: model
     -
     -
     - 113
     -
     -
     -
     -
     - 1.9
   * - tinycapratio: counter
     - 12
     -
     -
     -
     -
     -
     -
     - 0.2
   * - tinycapratio: current
     - 43
     -
     -
     -
     -
     -
     -
     - 0.7
   * - tinycapratio: flow
     - 459
     -
     -
     -
     -
     -
     -
     - 7.6
   * - tinycapratio: function
     - 277
     - 233
     - 316
     -
     -
     -
     -
     - 13.8
   * - tinycapratio: gain
     - 205
     - 203
     - 254
     -
     -
     -
     -
     - 11.0
   * - tinycapratio: headroom
     -
     - 1
     -
     -
     -
     -
     -
     - 0.0
   * - tinycapratio: model
     - 123
     - 116
     - 122
     -
     -
     -
     -
     - 6.0
   * - tinycapratio: offset
     - 877
     -
     -
     -
     -
     -
     -
     - 14.6
   * - tinycapratio: reset
     - 0
     -
     -
     -
     -
     -
     -
     - 0.0
   * - tinycapratio: ripple
     - 515
     - 537
     - 578
     -
     -
     -
     -
     - 27.2
   * - tinycapratio: startup
     - 137
     - 122
     - 171
     -
     -
     -
     -
     - 7.2
   * - tinycapratio: step
     - 421
     - 430
     - 510
     -
     -
     -
     -
     - 22.7
   * - tinycapratio: supply
     - 432
     - 403
     - 472
     -
     -
     -
     -
     - 21.8
   * - faults: headroom, fault comp_bias_diode_narrow
     -
     - 0
     -
     -
     -
     -
     -
     - 0.0
   * - faults: model, fault comp_pair_narrow
     -
     -
     - 113
     -
     -
     -
     -
     - 1.9
   * - faults: counter, fault counter_window_short
     - 15
     -
     -
     -
     -
     -
     -
     - 0.3
   * - all decks
     -
     -
     -
     -
     -
     -
     -
     - 159.2

4 Against the budget
--------------------

The budget is 100 core-minutes for every configuration of the single
channel together, read on a quiet machine, and 60 s for the function deck
at tt. The run above read 159.2 core-minutes, and the function deck took
277 s at tt, so both are missed as measured.

The machine's speed moves between runs, so the figure is also compared
with earlier runs deck by deck. The decks that this change did not touch
(counter, current, flow, function, headroom, model, offset, reset, ripple
and startup) read 77.3 core-minutes here against 64.4 in the CI run of
commit 3cb5265, so this run ran 1.20 times slower. That run read 108.2
core-minutes in all, and a review's clean-clone CI run of commit fcff21a,
whose decks equal those of 3cb5265, read 72.8 on a quiet machine. Scaled
by both ratios, the run above comes to about 89 core-minutes on the
review's machine. A sign-off run of commit fcff21a made beside an earlier
CI run of this change read 203.5 core-minutes, almost three times the
review's figure, which shows how far load moves the measure. A last clean-clone CI run on commit
5448c7d, whose circuits and benches equal those of 7d6451a and which
gave the same figures to the last digit, read 173.5 core-minutes in
39 min, with the ripple, gain, step and supply decks 16 to 29% slower
than in the run above.

The change added about 22 core-minutes here for the crossing
configuration (three supply decks), and made the supply deck 1.7 times
and the gain and step decks about 1.1 and 1.2 times as long (the three
decks old and new run side by side at tt): the supply deck reads a third
supply, and the gain and step decks run each state from en low with two
windows. The planted faults now run in their own configuration, with the
model at ff_hot alone, at about the cost that they had before. Cutting
the cost further needs a leaner channel netlist or shorter supply runs,
which were not attempted.

The schematic configuration (signoff/schematic.toml) runs the offset
deck's 20 seeds once more, with the core on its schematic, because the
specification judges the offset there. Its 20 runs and the extracted
offset deck's 20 runs, made side by side at tt with `signoff sim` on a
clean clone of commit d9e49a3 (40 runs on 8 cores), read 2,159 s and
2,257 s of analysis time, so the schematic deck costs 0.96 times the
extracted one. At the 877 s that the extracted deck read in the run above
it adds about 14 core-minutes, to about 173 as measured there and about
97 on the scale of the review's machine.

The CI run on a clean clone of commit 21806bc, which adds that
configuration, took 44 min on 8 cores and read 226.5 core-minutes, of
which the schematic offset deck took 1,037 s. Its other decks read 1.31
times their figures in the run above, with every channel figure as the
README gives it, so that machine ran slower again, and the whole comes to about 97
core-minutes on the scale of the review's machine.

5 Function deck with the counter
--------------------------------

The function deck runs the counter (rtl/tcr_counter.sv) in Icarus through
ngspice's d_cosim, between the channel's outputs and its control pins. The
bench wrapper (bench/counter_cosim.sv) makes the 100 MHz clock, the reset
and the start pulse inside Icarus, so ngspice never takes a time point for
a clock edge. An analog clock behind a bridge, or an XSPICE digital clock,
would put two edges a cycle, about 1,900 over the run, into the transient.
The wrapper holds both words at zero until a clean done, so they change
once, and the deck reads them from their digital nodes without bridges.
Two settings keep the transient as it was without the counter. The deck
sets xtrtol = 7, because ngspice cuts trtol from 7 to 1 in any circuit
with XSPICE devices. The counter's output delay is 1.5 ns, longer than the
1 ns maximum step, because a shorter delay lets the counter's done cut back
a step that ngspice may then shorten again, and Icarus then stops the run
with a time reversal error.

The table below compares the deck before the counter (commit 7812a34) with
the deck that runs it (commit ad0df17). Both ran at tt at the same time,
each with `signoff sim signoff/tinycapratio.toml function --corner tt` in
its own working tree, beside the full conversion run and other simulations.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - CPU (s)
   * - channel alone, stop at 20.3 worst periods
     - 20,862
     - 244.9
   * - channel and counter, stop at 21.3 worst periods
     - 20,798
     - 248.6

The counter adds 1.5% of CPU. The deck still misses the 60 s budget,
because its cost is the channel's own, about 17 s of CPU
a microsecond on a lightly loaded machine (158 s for the 9.1 us of the
deck before the counter at tt, in an earlier run of the same commit).
The counter must keep en high up to the sensor's 20th rising edge, which
the second settling window needs, so its window is 17 periods, and the run
cannot be shorter than the windows of the function_settling row.

A full 128-period conversion (`make conversion`, bench/conversion.sp at
tt, commit ad0df17) took 1,184 s of CPU beside the runs above. Its words
are given in the table below with the reading that they make.

.. list-table::
   :header-rows: 1

   * - count_s
     - count_r
     - Reading (fF)
     - Error against 2.6 pF (%)
   * - 5478
     - 4273
     - 2564.0
     - -1.38
