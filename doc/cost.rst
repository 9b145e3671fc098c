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

The table below gives the analysis time of each deck of
`signoff run signoff/tinycapratio.toml` and `signoff run signoff/core.toml`
at each corner, printed by `make cost` at the end of the CI run (.ci/run,
make test) on a clean clone of commit 3cb5265 on 2026-12-21, which took
19.7 min on 8 cores. The offset deck's row sums its 20 seeds, and a row
under a fault is the planted fault's rerun. A command bench counts the
decks that it runs (model) or the CPU time of its tools (Icarus for counter
and reset, OpenROAD for flow).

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
   * - counter
     - 12
     -
     -
     - 0.2
   * - current
     - 57
     -
     -
     - 0.9
   * - flow
     - 331
     -
     -
     - 5.5
   * - function
     - 237
     - 214
     - 282
     - 12.2
   * - gain
     - 174
     - 172
     - 194
     - 9.0
   * - headroom
     -
     - 0
     -
     - 0.0
   * - model
     - 109
     - 91
     - 118
     - 5.3
   * - offset
     - 732
     -
     -
     - 12.2
   * - reset
     - 0
     -
     -
     - 0.0
   * - ripple
     - 422
     - 442
     - 442
     - 21.8
   * - startup
     - 125
     - 100
     - 151
     - 6.3
   * - step
     - 365
     - 343
     - 390
     - 18.3
   * - supply
     - 247
     - 243
     - 295
     - 13.1
   * - headroom, fault comp_bias_diode_narrow
     -
     - 0
     -
     - 0.0
   * - model, fault comp_pair_narrow
     - 59
     - 58
     - 82
     - 3.3
   * - counter, fault counter_window_short
     - 8
     -
     -
     - 0.1
   * - all decks
     -
     -
     -
     - 108.2

4 Against the budget
--------------------

The budget is 100 core-minutes for every configuration's `signoff run`
together, and 60 s for the function deck at tt. The run above took 108.2
core-minutes, so the first budget is missed by 8%, and the function deck
took 237 s at tt, so the second is missed by a factor of four.

Three things set the figure. The channel decks themselves took 93.8
core-minutes. The model bench (5.3), its planted fault (3.3), the counter's
flow (5.5) and its two Icarus benches (0.3) came with the model and the
counter. The sign-off command runs eight simulations at once on the 8-core
machine, and each runs slower beside the others: the model bench took 109,
91 and 118 s at the three corners in the main part of the run, and 59, 58
and 82 s when it ran again under its planted fault, which only changes the
comparator's input pair, with fewer runs beside it. An earlier CI run
(commit 46a8a40) read 79.9 core-minutes for the same channel decks, which
took 6 to 50% longer in this run (the function deck also runs the counter
and one more period now).

To see what a 2-core machine would read, the same configuration was run
again on the CI clone of commit 3cb5265 with two simulations at a time
(`signoff run -j 2 signoff/tinycapratio.toml`, 56 min). It ended SIGNOFF
OPEN with the same figures and read 105.0 core-minutes, against 108.2 with
eight at a time. The function deck took 180, 174 and 248 s, about a quarter
less, but the offset, ripple and supply decks took as long as before. So
running fewer simulations at once does not bring the figure under 100 on
this machine, and the budget is missed in both runs. A last CI run on commit
3009cf0, which differs from 3cb5265 in docs and in two checks of .ci/run,
gave the same figures and verdicts in 23.6 min and read 133.6
core-minutes, with most decks 19 to 28% slower than in the run above, so
the machine's speed also moves by that much between runs.

The function deck must run the 20 periods of a 2.6 pF node that its two
settling windows need, about 9.1 us at tt, and the channel costs about
17 s of CPU a microsecond with the machine lightly loaded, because each
switchover is a chain of fast edges through about 340 MOSFETs. Section 2
shows that no simulator setting removes that cost. The remaining cuts
would have to come from the circuits: fewer devices and fewer cascaded
stages in the comparator's select and precharge chain and in the latch's
blanking.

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
