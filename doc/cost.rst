Simulation cost
===============

1 Method
--------

Every channel deck runs one ngspice thread, so the time from a run folder's
run.sp to its last written file is that run's CPU time. The figures below
are read that way from the run folders of the CI run named in section 2,
where `signoff run` runs about eight decks at once on an 8-core machine.
A run takes about 1.7 times as long while eight runs share the machine as
on an idle one, so these figures are higher than the same decks would take
alone or two at a time on a 2-core machine.

Each transient keeps the 1 ns maximum step and reltol = 1e-4 that hold
every edge within 0.05 ns of a reltol = 1e-5 run. A 2 ns step moved the
reference oscillator's edges by nanoseconds within a few periods, so the
ramps alone cost about 1,000 time points a microsecond. In the CI run the
function deck at tt wrote 21,095 time points over 9.1 us and took 512 s.

2 Cost of each deck
-------------------

The table below gives the CPU time of each deck of
`signoff run signoff/tinycapratio.toml` at each corner, from the CI run (.ci/run, make test) on a clean clone of commit
1902732 on 2026-12-21, which took 35 min on 8 cores.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - Total (min)
   * - current
     - 151
     - 
     - 
     - 2.5
   * - function
     - 512
     - 443
     - 608
     - 26.0
   * - gain
     - 392
     - 383
     - 442
     - 20.3
   * - headroom
     - 
     - 3
     - 
     - 0.1
   * - offset
     - 2722
     - 
     - 
     - 45.4
   * - ripple
     - 697
     - 930
     - 761
     - 39.8
   * - startup
     - 321
     - 298
     - 380
     - 16.6
   * - step
     - 760
     - 741
     - 787
     - 38.1
   * - supply
     - 562
     - 554
     - 549
     - 27.8
   * - all decks
     - 
     - 
     - 
     - 216.6

signoff/core.toml (DRC, LVS, extraction and the core_step deck at three
corners, and its planted fault) takes under a minute.

3 Against the budget
--------------------

The budget is 100 core-minutes for every configuration's `signoff run`
together, and 60 s for the function deck at tt. Both are missed: the
decks took 217 core-minutes in all, and the function deck 512 s at tt. The function deck must run 18 periods of a 2.6 pF node to
read its two windows, about 9.1 us at tt, and cannot fit 60 s at the
present cost per microsecond. The offset deck's 20 mismatch samples and
the supply, step and ripple decks at three corners take most of the rest.
What was cut is listed in doc/failures.rst item 7: two-period windows where
no mode change precedes them, mode changes inside one run, a coherent
ripple deck with short windows, a start-up deck that ends 3.5 us after the
ramp, and four fewer inverters in each comparator.
