Design failures
===============

Each failure met while building the channel is recorded here with its cause
and its fix, so that the same mistake is not made twice.

1 Comparator too slow in its first cut
--------------------------------------

The first comparator had a time-like delay of about 2.1 ns at tt and up to
3.8 ns at the V_L crossing at ff_hot, against a loop budget of 1.2 ns at tt.

Cause: the first stage used a 14/0.5 um lvt pair into minimum pfet_01v8_lvt
diode loads. The pair's gate-drain capacitance loaded the diode nodes, and
the stage gain was only about 24, so the second stage needed several
millivolts of overdrive before it moved.

Fix: see the second cut of tcr_comp and its figures in the design review
table.

2 Steady charge drain from the comparator's V_L tap
---------------------------------------------------

While the node falls towards V_L, the input pair's common source follows it
down by about 0.3 V. That motion couples through the reference device's gate
capacitance and takes 4 to 6 fC a cycle from the filtered V_L tap, which the
precharge cannot return because it is drawn during the ramp and not at the
switch.

Cause: the gate-source capacitance of a long (L = 0.5 um) reference device
whose source moves with the ramp.

Fix: a shorter reference device cuts the gate area about threefold. The
remaining drain is measured by the coupling run.

3 Period depends on the simulator's time step
---------------------------------------------

The 2.6 pF reading at tt moved by 17 fF with a 5 ns maximum step and by up
to 9 fF at reltol = 1e-3. At reltol = 3e-4 the mean over eight periods
happened to agree, but single periods scattered by 3 ns (1%) where a
reference run at reltol = 1e-5 and a 0.25 ns step gave a smooth train. These
were function decks at tt, run by hand with only the options changed.

Cause: the loop delay is set by comparator and latch edges that last well
under a nanosecond, and a loose tolerance misplaces them by a different
amount at each edge.

Fix: every channel deck runs at reltol = 1e-4 with a 1 ns maximum step.
Its edges lie within 0.05 ns of the reference run.
