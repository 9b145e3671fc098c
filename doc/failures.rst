Design failures
===============

Each failure met while the channel was designed is recorded here with its
cause and its fix. Figures in items 1 and 2 come from block testbenches of
the comparator (ramps at two slopes, a 20-seed mismatch deck) that were run
by hand at the corners named and are not kept in the repository. Items 3 to
7 name the channel deck or the sign-off run that made their figures.

1 Comparator too slow in its first cut
--------------------------------------

The first comparator had a time-like delay t_d of about 2.1 ns at tt and up
to 3.8 ns at the V_L crossing at ff_hot, against a loop budget of 1.2 ns at
tt.

Cause: the first stage used a 14/0.5 um lvt pair into minimum pfet_01v8_lvt
diode loads. The pair's gate-drain capacitance loaded the diode nodes and
the stage gain was about 24, so the second stage needed several millivolts
of overdrive before it moved. Its trip point also moved by 4 mV between the
two taps, because the second-stage sink did not track the first stage.

Fix: three gain stages whose balance points are copies of the first-stage
loads, so the trip point is the same at both taps (within 0.6 mV), and
short diode loads. t_d fell to 1.06 ns at tt, 1.30 ns at ss_cold and
0.87 ns at ff_hot. It still misses the budget (design review, finding 10).

2 Comparator mismatch in its second cut
---------------------------------------

The second cut had 0.16 to 0.18 ns of delay sigma and 39 mV of input offset
sigma over 20 seeds at tt, against 0.1 ns and about 10 mV.

Cause: the kit's nfet_01v8 mismatch grows steeply at small sizes (about
three times larger at W = 0.5, L = 0.15 than on large devices), and the
fold and push-pull pull-downs were minimum nfet_01v8.

Fix: those devices became nfet_01v8_lvt W = 0.7, L = 0.25, and the delay
sigma fell to 0.05 ns. The offset sigma is 13.8 mV, which only moves both
thresholds alike.

3 False second edge at each switchover
--------------------------------------

With equal 2.0 pF capacitors at tt, osc_r showed a second rising edge in
every period, so the ratio step counted half periods.

Cause: when the comparator's reference input steps from V_H to the
precharge level, its output kicked low for about 0.2 ns. The first latch
was a plain gate of cmp and en, so it went back to charging and then
discharged again.

Fix: the latch became a set/reset latch that listens to cmp only while
armed. Each toggle disarms it for 35 to 90 ns over the corners (a channel
deck at tt, ss_cold and ff_hot that saved the latch's armed node, run by
hand), longer than the 15 to 36 ns of reference switching (comparator block
testbench) and shorter than any half period.

4 Test step read with its switch channel
----------------------------------------

The scaled 100 fF step read -4.65% at tt (step deck), against 3%.

Cause: when on, the step switch adds its channel, about 8 fF, to the test
plate, so the 0.2 pF step read 4.3% large.

Fix: a dummy pair of the step switch's size holds the same channel on the
test plate while the step is out. The step deck then read -1.26% at tt.

5 Period depends on the simulator's time step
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

6 Supply inductance without decoupling
--------------------------------------

With 1 nH in series with the bench supply, a 2.5 us function deck at tt,
run by hand, needed 9,893 time points and 109 s of CPU. Without it, 4,736
points and 62 s.

Cause: the channel has no on-chip decoupling, so the inductance rang with
the supply node's own capacitance at every latch edge and the simulator
followed each ring.

Fix: the bench supply is 1 ohm of source resistance alone. On-chip
decoupling, and an inductive supply with it, belong with the macro's
supply plan.

7 Channel transient slower than its CPU budget
----------------------------------------------

The short channel transient (start-up plus ten periods, function deck) takes
about 4 min of CPU at tt against a budget of 60 s, and the 128-period
ripple transient about 30 min a corner against 6 min. A whole sign-off run
took 62 min on 8 cores in CI against the 25 min that was planned.

Cause: the channel holds about 330 BSIM4 devices, and each oscillator
switchover is a chain of fast edges (comparator stages, latch, switch
drivers, precharge logic, blanking) that the simulator follows in 150 to
270 short steps. Those steps, not the ramps, take 80% of the time points.

Fix: none yet. The precharge and blanking logic is off the timing path and
can be given slower edges, and the ripple run can start from a settled
operating point. Both are open.
