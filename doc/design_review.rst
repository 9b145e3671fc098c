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
Findings 14 to 20 come from the review of the first channel, 22 to 25 from
a second review of the plan, 29 to 34 from the review of the built
channel, and 35 from a later review of the schematic view. Figures of findings 1 to 8 are the
review's own arithmetic. Sign-off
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
     - resolution row at every corner (model bench). The CI run of commit 3cb5265 reads 0.76, 0.74 and 0.85 fF at tt, ss_cold and ff_hot, with a threshold noise estimate of 0.54 mV per crossing at ss_cold
   * - 2
     - Supply shift binds at ff_hot
     - With the 1.75 pF cap-low reference, t_d falling 10% over supply reads 9.7 fF plus series terms at 3.2 pF
     - serious
     - t_d budgets of 1.5, 1.2 and 1.0 ns, each moving <= 5% over supply. The comparator's third cut reaches 1.06 ns at tt and moves 13 to 15% (see 10)
     - supply_3p2 row at every corner (supply bench). The first channel's sign-off run read 12.1, 10.2 and 14.5 fF at tt, ss_cold and ff_hot. With the supply compensation of finding 14 the CI run reads 5.92, 9.06 and 0.34 fF, so the row is met
   * - 3
     - Switch resistance in the sensed path
     - A 20 um gate loses 2.7% of the period at ss_cold
     - serious
     - Force and sense switches on every capacitor path in tcr_core. The comparator reads sense_s and sense_r on the capacitor plates
     - step and gain rows; model_agreement row, which the CI run of commit 3cb5265 reads as +0.07, -0.87 and +1.01% at tt, ss_cold and ff_hot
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
     - model_agreement row, met at every corner in the CI run of commit 3cb5265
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
     - Fourth comparator cut, finding 14
     - supply_2p0 and supply_3p2 rows
   * - 11
     - Steady charge drain from the own V_L tap
     - While the node falls to V_L the pair's common source follows it and couples about 4 fC a cycle through the reference device's gate. The coupling run reads a 0.47 mV sag of the own V_L filter at tt (budget 0.1 mV)
     - moderate
     - Smaller input pair and low-resistance filters, finding 16
     - coupling and taps runs; step and supply rows at 3.2 pF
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
     - In part, finding 21
     - doc/cost.rst

   * - 14
     - C_d follows t_d / VDD
     - dV is 0.22 VDD and I is fixed, so even a flat delay moves C_d by 18% over 1.62 to 1.98 V, and the first comparator's delay also fell by about 20%. The first channel read 12.1 and 14.5 fF of supply shift at 3.2 pF at tt and ff_hot
     - serious
     - Fourth comparator cut (5 um pair, wider tail, shorter select chain): comparator C_d 34.4 fF at 1.62 V moving -11.8 fF at tt, against -15.3 fF before (bench/comp.sp). Not enough, the row still missed at tt and ff_hot. Third attempt: an nfet_01v8 switch on each comparator input, gate at 8/9 VDD from a private divider, adds a capacitance that grows with the supply, and the CI sign-off run reads 5.92, 9.06 and 0.34 fF at tt, ss_cold and ff_hot. The 2 fF budget for the whole loop is still missed at tt and ss_cold, and the crossings at slow silicon with the passives low read 20.0 and 18.9 fF (make crossings, doc/crossings.rst), which stand in signoff/pending
     - supply_3p2 row at every corner; comp and comp_input benches at both supply ends
   * - 15
     - The whole loop sets C_d, not the comparator alone
     - The loop delay of 2.6 to 3.2 ns against 1.06 ns for the comparator left about 60 fF of C_d on the reference node before any wiring
     - serious
     - The loop is measured block by block: comparator t_d and trip points from ramps at two slopes (bench/comp.sp) and latch toggle delay (bench/latch.sp), both at both supply ends
     - gain row at ss_cold on the extracted core; comp and latch benches; the model bench, which adds both delays to t_d
   * - 16
     - Period-dependent tap drain
     - The V_L filters sagged 1.6 and 2.1 mV through their 100 kohm, so the two swings differed by 0.145% (-4.6 fF at 3.2 pF)
     - serious
     - Smaller input pair, 25 kohm filters into 6.6 pF of lvt gate (doc/failures.rst item 9)
     - taps review run (swing difference); function_settling project row
   * - 17
     - Bias lines kicked at en
     - Releasing en takes both sinks out of triode at once, which kicks vbn by about 20 mV and vbp by a few mV, and the bias settles over about 1 us. The first periods then run about 0.5% short, so a window that starts at the third period reads differently from a later one
     - serious
     - With en low the latch now parks both sources on their rail dumps, as between ramps, and pulls the node to vss through the source's own NMOS switch and dump, so releasing en is an ordinary switchover. The periods are flat from the second period on
     - function_settling project row (function deck, two windows)
   * - 18
     - No decoupling, no supply inductance
     - With 1 nH of bond wire and under 1 pF on vdd the supply rings at each latch edge
     - moderate
     - tcr_decap, a 28 pF MOS bank behind 12 ohm, and a 1.5 nH, 0.3 ohm bond wire in every bench. bench/decap.sp reads a transfer peak of 1.17 at tt
     - decap bench; pulling and ripple runs on the bond-wire supply
   * - 19
     - Deck windows end at the last edge
     - At ss_cold and 1.98 V the supply deck stopped 10 to 110 ns after the last edge it read
     - moderate
     - Every deck is sized from its worst period with at least one period of slack, and the ratio extraction refuses a window that does not fit, a spurious or missing edge, or an oscillator that stops
     - every channel row; tests/test_ratio.py
   * - 20
     - Reference wiring against the gain row
     - 12 fF of drawn straps on plate_ref takes the gain row past -6% at ss_cold
     - serious
     - Reference and test units in interleaved columns with their own straps, plate_step out through its own gap. Extraction adds about 12 fF of edge to every MIM unit, so the units are drawn 9.55 um square (doc/failures.rst item 14)
     - gain, step and core_step rows on the extracted core
   * - 21
     - Simulation cost
     - 160 core-minutes for one sign-off run
     - serious
     - Shorter windows, mode changes inside one run, a coherent ripple deck with short windows, four fewer inverters a comparator, and an offset deck that reads one period. Every deck reports its analysis time. The CI run of commit 7d6451a, which adds the crossing configuration and the longer supply, gain and step decks, read 159.2 core-minutes against 100, about 89 on the scale of the review's own measurement (doc/cost.rst). The function deck takes 277 s at tt against 60 s
     - doc/cost.rst from the CI run (make cost)
   * - 22
     - Ripple bench never coherent
     - No oscillator period was near a whole number of 23 MHz cycles, so 128 periods averaged the ripple error down about 70 times
     - serious
     - The ripple deck trims the bench bias until one oscillator's period is seven 23 MHz cycles, then the other's, and reports the worst shift over three ripple phases
     - ripple row at every corner
   * - 23
     - Negative shifts pass
     - A supply shift of -15 fF or a ripple shift of -6 fF met a row that has only a max
     - serious
     - supply.shift_2p0_ff, supply.shift_3p2_ff and ripple.shift_ff are magnitudes, tested with a known negative shift
     - tests/test_ratio.py
   * - 24
     - Pulling checked from aligned phases only
     - Both oscillators start in phase, and half a period is about 1,000 periods away, so a lock there would never show
     - serious
     - The pulling run starts the sensor at 0, 1/4, 1/2 and 3/4 of a period by the electrode's starting voltage. It showed a lock at half a period, through the comparators' shared tail bias, which a tail-gate filter in each comparator removes (doc/failures.rst item 16)
     - pulling run (make pulling); lock run (make lock)
   * - 25
     - Waiving the step row waives the typical corner too
     - With 8 fF on the test step, the scaled step reads -3.8% at tt while the gain row shows nothing
     - serious
     - Project rows step_tt (3% at tt) and step_mim (3% at every corner after the simulated MIM corner factor is divided out) gate what can be reached
     - step_tt and step_mim rows
   * - 26
     - Source cascode at ff, 1.62 V, 70 C
     - The source cascode leaves saturation at V_H by 61 mV at that crossing, and by 19 mV at ss, 1.62 V, 70 C
     - moderate
     - The vbpc diode is a chain of cascode-length units, and each source is four W 26, L 10 fingers with a W 6 cascode, so both saturation voltages and the switch drop fit 0.32 VDD with 50 mV each. The least margin is 57.5 mV at ss, 70 C and 59.4 mV at ff, 1.62 V, 70 C (doc/failures.rst item 13)
     - headroom_crossing row of signoff/crossings.toml; make crossings (doc/crossings.rst)
   * - 27
     - Reference and test plates side by side
     - The drawn array couples plate_ref to plate_test by 7.2 fF. In test mode both plates oscillate, so the two oscillators are coupled through it
     - moderate
     - Grounded met4 strips run down every gap between the array's columns, with the test and step routes moved to their own side of the middle gaps. The coupling of plate_ref to plate_test and plate_step falls from 10.1 to 1.9 fF for 2 fF more on plate_ref (layout/wiring.py after `signoff extract signoff/core.toml tcr_core`)
     - gain and step rows on the extracted core; beat run (make beat)
   * - 28
     - Settling after a mode change outlasts the two discarded periods
     - The gain deck read -4.60% at ss_cold with two periods read after the two discarded ones after tstep rises, and -5.63% with four, so the test MIM and step are still settling in the third and fourth periods
     - moderate
     - The cause was not settling. In test mode the test and reference plates oscillate 11% apart and the 10 fF between them pulled each period by up to 1.4 ns with their relative phase, which turns once in about nine periods (finding 27, doc/failures.rst item 17). With the shields the period wobble is 0.6 ns peak to peak at tt. The gain and step decks now start each state from en low (finding 32) and read two windows of three periods, whose difference the decks print
     - gain and step rows; beat run (make beat); mode-change run
   * - 29
     - Crossing misses kept off the list of unmet figures
     - The 3.2 pF supply shift at ss, 70 C and the source cascode margin at ff, 1.62 V, 70 C were recorded in doc/ only, and CI never ran those corners, so a binding row could be missed while CI ended OPEN with the step row alone
     - serious
     - `make crossings` runs every block bench and the supply deck at seven crossings. signoff/crossings.toml runs in CI the supply deck at the three with the least supply margin and the headroom deck at both 1.62 V, 70 C crossings, with project rows at the specification's limits. A row still missed stands in signoff/pending with its figure
     - crossings configuration in CI; signoff/pending; doc/crossings.rst
   * - 30
     - Supply compensation follows a MOS threshold, not the delay
     - The comparator's input switch joins below 8/9 VDD less an nfet threshold, so it follows little at slow silicon. The 3.2 pF shift read 12.7 to 13.3 fF at ss, 70 C, and a review run with the passives low read 18.7 fF. The branch adds 10 uA and 0.14% of offset sigma
     - serious
     - Not repaired yet. The crossings now show it in CI: 20.0 fF at ss, 1.62 V, 0 C and 18.9 fF at ss, 1.62 V, 70 C with the passives low (make crossings on commit e3498b6). The repair is a loop delay that scales as VDD / I_bias (architecture, section 1)
     - supply_3p2_crossing row (pending); supply rows at every corner
   * - 31
     - The supply bench read the two ends of the range only
     - At tt the 3.2 pF reading rose 7.1 fF from 1.62 to 1.8 V and fell 1.3 fF above, while the row printed 5.92 fF. At ff_hot the ends cancelled to 0.34 fF
     - serious
     - The supply deck reads 2.0 and 3.2 pF at 1.62, 1.8 and 1.98 V, and each figure is the largest excursion of the reading over the three. `make records` draws the model's curve between the points. The CI run of commit 7d6451a reads 7.24, 8.88 and 2.27 fF at 3.2 pF at tt, ss_cold and ff_hot, against 5.92, 9.06 and 0.34 fF read at the two ends before
     - supply_2p0 and supply_3p2 rows; tests/test_ratio.py; make records
   * - 32
     - Gain and step benches changed mode mid-run, which the counter never does
     - The counter sets tsel and tstep only as it raises en. The decks raised tstep mid-ramp and read four periods after the charge sharing, and their reading moved by about 1% of the step between two- and four-period windows
     - serious
     - Each state is its own run from en low, with tsel and tstep switched as en rises, as the counter switches them from the state before. Two periods are discarded, a window of three periods gives the figure and the next three show it settled. The CI run of commit 7d6451a reads -4.02, -5.58 and -4.61% on the gain row at tt, ss_cold and ff_hot, and the second window moves it by -0.61, -0.17 and -0.62%
     - gain, step, step_tt and step_mim rows; window_shift_pct figures
   * - 33
     - Source and sink pairs drawn side by side, not in common centroid
     - Each pair was drawn dummy, R, S, dummy with one finger a device, the reference on the same side in both rows, so a linear gradient moved source and sink of one oscillator together
     - serious
     - Each current device is split into fingers drawn in common centroid, both rows alike (dummy, R, S, S, R, dummy for the sinks and dummy, R, S, S, R, R, S, S, R, dummy for the sources). DRC and LVS are clean. The gradient run reads 0.001 fF at 2.0 pF for 1 uV/um (make gradient on commit 30938bf), against 0.15 fF for the earlier arrangement (section 3)
     - core configuration (DRC, LVS, core_step); gradient run (make gradient)
   * - 34
     - Bench scatter against the thinnest margins
     - The gain row kept 0.16% at ss_cold and the supply row 0.94 fF at ss_cold, inside the scatter of a four-period window and of a two-point supply reading. The ripple figure is the worst of three phases and can understate the worst phase by up to 13%
     - moderate
     - Margins are now read from settled windows over three supplies. The design targets of 1% on the gain row and 3 fF on each supply row are not met: the gain row keeps 0.42% at ss_cold, the 3.2 pF supply row 1.12 fF at ss_cold and step_mim 0.13% at ff_hot (CI run of commit 7d6451a). The ripple deck still reads three phases, and its largest figure, 1.35 fF at ff_hot, stays inside the 3 fF row with 13% added
     - gain, supply and ripple rows; window_shift_pct figures
   * - 35
     - Schematic core lacked plate wire load
     - Offset on the schematic read +4.50 to +7.07% (commit 20685ea)
     - serious
     - Plate load estimate in the schematic view, checked by make wires. Now -1.27 to +1.14% (commit d9e49a3)
     - offset row in signoff/schematic.toml

3 Review runs
-------------

The runs below are make targets outside CI (`make coupling`, `make pulling`,
`make lock`, `make mode-change`, `make taps`, `make timestep`, `make beat`,
or all of them with `make review`), on the extracted core. Their results at tt are recorded here.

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
     - 17.0 uV
     - 15 uV
   * - Kick on the other comparator's vl_r, peak to peak
     - 26.6 uV
     - 15 uV
   * - Mean shift of the other comparator's vl_r
     - -28.6 uV
     - none set
   * - Own vh_s and vl_s filter, mean shift
     - +27 uV and -63 uV
     - 100 uV sag

The own-tap sag now meets its budget. The kick on the other comparator's
taps read 21.1 and 22.9 uV before the tail-gate filter and 17.0 and
26.6 uV with it, and still misses the 15 uV budget. Most of that figure is
a slow triangle at the sensor comparator's rate that comes through the
shared ladder node, together with filter settling, rather than a step at
each switch (a probe of the run's waveform made by hand, not kept). The
pulling run is the test that this budget stands for, and it shows no lock.

The taps run (review/taps.sp) runs the channel at 3.2 pF against the 2.0 pF
reference and reads the four filtered taps over the last 2 us of 8 us
against their values with en low. At tt (`make taps`) the V_L filters sag
407 uV (sensor) and 457 uV (reference) and the V_H filters 137 and
128 uV. Most of that sag is common to both, so the two swings differ by
0.0148%, against 0.02%.

The pulling run (review/pulling.sp, `make pulling`) starts the sensor at
0, 1/4, 1/2 and 3/4 of a period against the reference by the electrode's
starting voltage, reads a 2.0 pF electrode 32 periods from each, and steps
the electrode by 1 fF around 2.0 pF from the aligned and the half-period
start. It prints the spread of the 2.0 pF reading over the four phases
(pulling.phase_spread_ff) and the drift between the first and last
windows. Before the tail-gate filter the oscillators locked from the
half-period start, and the 1 fF steps read 2.62 and -0.01 fF. With the
filter and the array shields, `make pulling` at tt reads 1995.99, 1995.96,
1996.12 and 1996.13 fF from the four phases (a spread of 0.17 fF), both
1 fF steps from both starts within 0.05 fF of each other (0.95 to
0.96 fF), and 0.23 fF of drift between the first and last eight periods.
The lock run (review/lock.sp, `make lock`) reads the period difference
and phase period by period at 2.001 pF from the half-period and the
aligned start, and shows the phase moving from both (-0.48 and -0.50 ns a
period at tt).

The beat run (`make beat`) reads the gain deck's waveform period by
period after the step is added, where the test and reference plates run
11% apart. Before the array shields both periods wobbled by 2.8 ns peak to
peak at tt with the beat (the CI run's gain waveform); with them the
wobble is 0.62 and 0.59 ns and the ratio's 0.084%.

The mode-change run (review/mode_change.sp, `make mode-change`) runs test
mode with a 3.2 pF electrode held at vhold, leaves test mode at 3 us,
drops two periods as the counter does, and reads eight against a steady
run. The first channel read the first conversion 2.9 fF low, part of it
the start-up drift that the latch's new idle state removed. It was not run
again on the present channel. The gain and step decks no
longer change mode inside a run: each state starts from en low, as the
counter starts it, and the second window of each deck shows how far the
first has settled.

The gradient run (review/gradient.py, `make gradient`) gives each matched
finger of tcr_core a threshold shift of 1 uV/um times its drawn gate
position, read from the positions that layout/tcr_core.py writes beside the
GDS, as a gate offset source on the schematic core, because extraction
renumbers the devices. It reads the 2.0 pF channel at tt with the gradient
along x and along y against a run without it. At 1 uV/um the shift lies
below the transient's own scatter of about 0.02 fF, so the run also applies
100 uV/um and scales the shift down, and checks it against the operating
point of the four current devices. The table below gives its figures, from
`make gradient` on commit c15a056 (earlier arrangement and the common
centroid with two fingers a device) and on commit 30938bf (the present
sources of four fingers a device).

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Gradient along x (fF)
     - Gradient along y (fF)
   * - dummy, R, S, dummy, one finger a device
     - 0.153
     - 0.0002
   * - dummy, R, S, S, R, dummy, two fingers a device
     - 0.0007
     - 0.0002
   * - present rows, four source fingers a device
     - 0.0009
     - 0.0003

In the common-centroid rows the shift along x is of second order, so it
falls with the square of the gradient. The earlier arrangement read about
74 um/V of ratio for a threshold gradient, half the 156 um/V estimated at
review, because the operating point gives 0.81% of source current and
0.66% of sink current for its offsets, and the reading follows their mean.
The run takes about 12 core-minutes and stays out of CI.

