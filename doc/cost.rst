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
below gives its figures, from a run of commit b817a0e with two other
simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - CPU (s)
     - Largest edge error (ns)
   * - reltol 1e-5, 0.25 ns (reference)
     - 20,477
     - 144.2
     - 0
   * - reltol 1e-4, 1 ns (sign-off)
     - 6,612
     - 50.9
     - 0.036
   * - reltol 1e-4, 2 ns
     - 5,258
     - 63.8
     - 2.304
   * - reltol 2e-4, 1 ns
     - 5,140
     - 49.8
     - 0.441
   * - reltol 1e-4, chgtol 1e-13, 1 ns
     - 5,561
     - 52.0
     - 0.174

Only the sign-off setting keeps every edge within 0.05 ns. A longer
maximum step saves points on the ramps but misplaces single switchovers by
nanoseconds, and a looser tolerance saves no CPU, because rejected steps
make up the difference. About two thirds of the time points fall in the
switchovers, about 135 a switchover in bursts at the decision, at the end
of the reference precharge and at the re-arming of the latch (a probe of
the function deck's time points made by hand, not kept).

3 Cost of each deck
-------------------

The table below gives the analysis time of each deck of
`signoff run signoff/tinycapratio.toml` and `signoff run signoff/core.toml`
at each corner, printed by `make cost` at the end of the CI run (.ci/run,
make test) on a clean clone of commit 46a8a40 on 2026-12-21, which took
14.5 min on 8 cores. The offset deck's row sums its 20 seeds, and the
headroom row under a fault is the planted fault's rerun.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - Total (min)
   * - core
     - 0
     - 0
     - 0
     - 0.0
   * - current
     - 36
     -
     -
     - 0.6
   * - function
     - 191
     - 169
     - 221
     - 9.7
   * - gain
     - 164
     - 165
     - 183
     - 8.5
   * - headroom
     -
     - 0
     -
     - 0.0
   * - offset
     - 583
     -
     -
     - 9.7
   * - ripple
     - 377
     - 383
     - 432
     - 19.9
   * - startup
     - 95
     - 82
     - 114
     - 4.9
   * - step
     - 300
     - 306
     - 336
     - 15.7
   * - supply
     - 211
     - 213
     - 235
     - 11.0
   * - headroom, fault comp_bias_diode_narrow
     -
     - 0
     -
     - 0.0
   * - all decks
     -
     -
     -
     - 79.9


4 Against the budget
--------------------

The budget is 100 core-minutes for every configuration's `signoff run`
together, and 60 s for the function deck at tt. The decks took 79.9
core-minutes in the run above. A second CI run, on commit b4f0e96 with the
same decks and the same figures, read 103.7 core-minutes, with every deck
25 to 30% slower, so the machine's speed moves by that much from one run
to the next. The first budget is therefore met in one run and missed by
4% in the other, and it is not met with margin. The function deck took
191 s at tt (228 s in the second run), so the second budget is missed. It
must run 18 periods of a 2.6 pF node to read its two windows, about 9.1 us
at tt, and the channel costs about 20 s of CPU a microsecond, because each
switchover is a chain of fast edges through about 340 MOSFETs.

The previous record of 217 core-minutes timed each run folder from its
first to its last file. The same measure, taken by hand on the run
folders of the CI run above, gives 81.4 core-minutes, close to its
analysis time, so the method does not explain the fall. That earlier CI run read the function deck at
tt as 512 s, against 209 s of CPU for the same deck run alone on a later
commit with the same circuits (`make sim` on 1e66a2a, timed by hand), so
it was slowed by other load on the machine, which was not recorded. Part
of the fall is that load, and part is the cuts below.

What was cut is listed in doc/failures.rst item 7. The offset deck now
reads one period after the start-up period, because mismatch is static
and the transient has no noise, which halves its cost. The start-up and
current decks end sooner. The next cuts would have to come from the
circuits: fewer cascaded stages in the comparator's select and precharge
chain and in the latch's blanking, whose bursts take about a third of the
points of a switchover.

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
