Design review
=============

1 Method
--------

The architecture was reviewed before design by reviewers who had no part in
it. They worked concrete cases through the plan (headroom, range, stability
and start-up at the worst corner, the CPU time of the longest run) and
reported only faults that they could show with a failing case. The plan was
fixed before any circuit was drawn. Faults found later, while the blocks were
designed and joined, are added below in the same form.

2 Findings
----------

Each finding is listed with its failing case, its severity, the fix that the
circuit carries (or the reason for none) and the test or run that covers it.
Figures of findings 1 to 8 are the review's own arithmetic. Sign-off
figures come from the `make test` run in CI, and the channel figures of
findings 9 and 12 from the offset, current and step decks at tt. The
comparator delay, its switching time and the tap filter time constants
(findings 4, 9 and 10) come from block testbenches run by hand at the
corners named, which are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Resolution budget worked at the 1.8 V swing
     - 0.9 mV per crossing at dV = 356 mV (ss_cold) gives 0.99 fF in all, 1.02 fF referred to the electrode
     - serious
     - Threshold noise budget of 0.75 mV rms at ss_cold. The model works each corner with its own swing and counts
     - resolution row at every corner, once the model exists (pending)
   * - 2
     - Supply shift binds at ff_hot
     - With the 1.75 pF cap-low reference, t_d falling 10% over supply reads 9.7 fF plus series terms at 3.2 pF
     - serious
     - t_d budgets of 1.5, 1.2 and 1.0 ns, each moving <= 5% over supply. The comparator's third cut reaches 1.06 ns at tt and moves 13 to 15% (see 10)
     - supply_3p2 row at every corner (supply bench). The sign-off run reads 12.1, 10.2 and 14.5 fF at tt, ss_cold and ff_hot, so the row is open
   * - 3
     - Switch resistance in the sensed path
     - A 20 um gate loses 2.7% of the period at ss_cold
     - serious
     - Force and sense switches on every capacitor path in tcr_core. The comparator reads sense_s and sense_r on the capacitor plates
     - step and gain rows; model_agreement once the model exists (pending)
   * - 4
     - Reference-input charge through the shared ladder
     - 2 to 4 fC per switch kicks the other comparator and sags the own tap
     - serious
     - Each comparator precharges its reference input from a private divider (ph, pl) before joining its filtered tap. Filter time constant 0.72 to 1.06 us
     - coupling and pulling runs; step and supply rows
   * - 5
     - Input pair in triode at V_H
     - A pfet_01v8 diode load drops >= 1.14 V at ss, 0 C
     - serious
     - Short (L = 0.15) first-stage loads. The headroom figure includes the pair's drain margin at V_H
     - headroom row at ss_cold
   * - 6
     - Hold tap shared with the V_L filters
     - Leaving test mode at 3.2 pF sags both V_L taps by 34 mV
     - moderate
     - vhold from its own res_high_po string (3 uA) with 7.2 pF of its own
     - mode-change run
   * - 7
     - Overdrive term in the error model
     - (dV + 2 V_od) overstates the period by 2.2% at ss_cold
     - moderate
     - The model uses d_H - d_L and takes slope-dependent delay into t_d
     - model_agreement row once the model exists (pending)
   * - 8
     - Start-up time origin
     - At ss_cold the comparator works only above about 1.52 V
     - moderate
     - startup.time_us counts the fourth rising edge after the 5 us ramp ends
     - startup row at every corner
   * - 9
     - Comparator output kicked by its own reference step
     - Equal 2.0 pF capacitors at tt: the V_H to pl step kicked cmp low for 0.2 ns, so the plain-gate latch went back to charging and osc_r showed a second edge every period
     - serious
     - tcr_latch became a set/reset latch that ignores cmp for 35 to 90 ns after each toggle (longer than the 15 to 36 ns of reference switching, shorter than the 140 ns half period)
     - offset, gain, current and function benches, whose edge trains have one rising edge a period
   * - 10
     - Comparator delay moves with the supply
     - The third cut moves t_d from 1.15 to 1.00 ns (V_H) over 1.62 to 1.98 V at tt, against the 5% budget
     - serious
     - Not fixed yet. The delay comes from three gain stages whose bias does not track the supply
     - supply_2p0 and supply_3p2 rows (2.0 pF met at 2.8 fF or less, 3.2 pF open)
   * - 11
     - Steady charge drain from the own V_L tap
     - While the node falls to V_L the pair's common source follows it and couples about 4 fC a cycle through the reference device's gate. The coupling run reads a 0.47 mV sag of the own V_L filter at tt (budget 0.1 mV)
     - moderate
     - Not fixed yet. The sag depends on the period, so it reads mainly at 3.2 pF. A shorter reference device or a buffered reference input would cut it
     - coupling run; step and supply rows at 3.2 pF
   * - 12
     - Step MIM read with its switch channel
     - The on step switch added its channel, about 8 fF, so the 0.2 pF step read 4.3% large and the scaled 100 fF step read -4.65% at tt
     - serious
     - A dummy pair of the step switch's size holds the same channel on the test plate while the step is out
     - gain and step rows (step deck at tt: -1.3% after the fix)
   * - 13
     - CPU time of the channel decks
     - The start-up plus ten periods transient takes about 4 min of CPU at tt against 60 s, the 128-period ripple transient about 30 min a corner, and a whole sign-off run 62 min on 8 cores in CI against 25 min
     - moderate
     - Not fixed yet. Each switchover costs 150 to 270 short time steps in the comparator, latch and precharge logic. A 1 nH bench supply inductance without decoupling doubled the count and was taken out of the bench
     - timing of the sign-off run

3 Review runs
-------------

The three runs below are make targets outside CI (`make coupling`,
`make pulling`, `make mode-change`, or all three with `make review`). Their
results at tt are recorded here.

The coupling run (review/coupling.sp) drives the sensor comparator as in
the loop, with a triangle between the taps at 3.16 MHz on its input and sel
turning at each peak, while the reference comparator sits still. It then
reads the reference comparator's filtered taps against a quiet run. The
figures below come from `make coupling` at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Budget
   * - Kick on the other comparator's vh_r, peak to peak
     - 38.8 uV
     - 15 uV
   * - Kick on the other comparator's vl_r, peak to peak
     - 39.2 uV
     - 15 uV
   * - Mean shift of the other comparator's vl_r
     - -53 uV
     - none set
   * - Own vh_s and vl_s filter, mean shift
     - +232 uV and -309 uV
     - 100 uV sag

Both budgets are missed and stay open under findings 4 and 11. In the whole
channel at tt the reference comparator's vl_r settles 2.15 mV below its
quiet value over about 3 us after en rises, which lengthens the reference
period by about 1% across the first ten periods (settling probe of the
function deck, run by hand). That drift is the same effect as finding 11.

The pulling run (review/pulling.sp) reads the electrode at 1.998, 1.999,
2.000, 2.001 and 2.002 pF against the reference, 32 periods each after the
two discarded ones. At tt (`make pulling`) the readings are 1996.1, 1997.1,
1998.0, 1998.9 and 1999.6 fF. Every 1 fF step reads between 0.68 and
0.94 fF, so the reading follows each step with no dead band and the two
oscillators do not lock at equal capacitance. The steps read short of
1 fF because the uncorrected gain is about 4% low (gain row) and because
the window still carries the start-up drift of finding 11.

The mode-change run (review/mode_change.sp) runs test mode with a 3.2 pF
electrode held at vhold, leaves test mode at 3 us, drops two periods as the
counter will, and reads eight. A second run reads the same electrode in
normal mode from the start. At tt (`make mode-change`) the first reading
after test mode is 3136.2 fF against 3139.1 fF steady, 2.9 fF low. The
eight-period window is shorter than the counter's 128 periods, so it shows
the disturbance with less averaging than a conversion will. Both runs also
carry the start-up drift of finding 11, in different amounts, so part of
the 2.9 fF is that drift and not the hold string.

