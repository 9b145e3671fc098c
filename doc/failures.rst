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

Fix: in part. The comparator's select chain lost four of its inverters,
the benches read four periods after two discarded instead of eight, the
gain and step decks change mode inside one run as the counter does, and
the ripple deck reads a few periods in the coherent case instead of 128.
The offset deck then read one period after the start-up period, because
mismatch is static and the transient has no noise, and three seeds read
within 0.011% of the two-period reading at half the CPU (`signoff sim`
of the offset deck with three samples at tt, before and after). The
start-up and current decks end sooner, and every deck reports its
analysis time for `make cost` (doc/cost.rst). The 1 ns maximum step stays, because a 2 ns
step misplaces single edges by 2.3 ns and reltol = 2e-4 by 0.44 ns, for
no saving in CPU (`make timestep`). The sign-off runs took 79.9 and
103.7 core-minutes of analysis time in two CI runs of the same decks,
against a budget of 100, and the function deck 191 and 228 s at tt against
60 s (doc/cost.rst). The timestep review then tried device bypass and Gear
integration as well: bypass misplaces edges by 3.9 ns with six times the
points, and Gear keeps the edges but takes 50% more CPU. The model, the
counter's flow and its benches then added 14.4 core-minutes, and the CI
run of commit 3cb5265 read 108.2 core-minutes and 237 s for the function
deck at tt. Both budgets stay missed. Meeting them needs a leaner channel
netlist, which would move every tuned row, so it was not attempted.

8 Supply shift at 3.2 pF, second and third attempts
---------------------------------------------------

The first channel read 12.1, 10.2 and 14.5 fF of supply shift at 3.2 pF
at tt, ss_cold and ff_hot (CI sign-off run of the first channel), against
10 fF.

Cause: every time-like delay of the loop acts as a capacitance
C_d = (t_dH + t_dL) I / dV common to both nodes. dV grows 22% from 1.62
to 1.98 V while I is fixed, and the comparator's time-like delay fell by
a further 20% over the same range, because each of its five stages runs
faster with more headroom. The comparator alone moved C_d from 43.6 to
28.3 fF at tt (bench/comp.sp on the first comparator), and the reading's
sensitivity to a common capacitance is 0.6 at tt and 0.8 at ff_hot at
3.2 pF.

Fix: a faster comparator (fourth cut). The input pair went from 14 to
5 um wide, which cuts the capacitance on the first-stage nodes, the tail
and its bias diode became three times wider for the margin at V_L, and
the select chain lost four inverters. The comparator's t_d fell to 1.22 ns
at 1.62 V and 0.98 ns at 1.98 V at tt, and its C_d now moves from 34.4 to
22.6 fF (-11.8 fF, bench/comp.sp at tt). This second attempt still misses
the row: the sign-off run reads 10.9, 8.5 and 13.9 fF at tt, ss_cold and
ff_hot (README), and the whole-loop budget of 2 fF is missed, because the
remaining delay still falls with the supply. An earlier run of this cut
read under 10 fF at every corner, but its windows still carried the bias
drift of item 15, which hid part of the shift.
Variants tried through bench/comp.sp and not kept: cross-coupled first
stage loads (with and without hysteresis), a mirror-loaded two-stage
comparator, a single output inverter, lvt loads, a doubled mirror stage
and current-starved output inverters. Each was slower or moved C_d as
much.

Third attempt: a capacitance that grows with the supply. The loop's common
capacitance was split first (bench/supply_split.py on supply runs). The
electrode node's C_p + C_d falls by 19.0, 21.9 and 15.8 fF from 1.62 to
1.98 V at tt, ss_cold and ff_hot, of which the comparator's C_d takes
11.8, 14.7 and 8.7 fF (bench/comp.sp), the latch's toggle delay 4.2, 5.4
and 3.4 fF (bench/latch.sp) and the comparator's input 0.2 fF
(bench/comp_input.sp). The rest, 1.6 to 3.6 fF, lies in the core's
switches and nodes. A stage that slews a bias current across vdd less a
threshold would rise with the supply, but it adds about seven times its
rise as capacitance at 1.62 V, which the gain row at ss_cold cannot take.

Each comparator input instead carries an nfet_01v8 switch (W 0.42, L
0.15) into 36 fF of lvt gate. The switch's source is the input, and its
gate sits at 8/9 VDD, the tap of a private divider of nine equal
res_high_po units that draws 5 uA at 1.8 V. The switch conducts only while
the input lies below that level less its own threshold, which body effect
raises, so the hold gate follows a share of the swing that grows with the
supply. The comparator's input capacitance now moves from 4.3 to 16.7 fF
at tt, from 4.1 to 4.7 fF at ss_cold and from 13.8 to 24.0 fF at ff_hot
(bench/comp_input.sp, 3.2 pF slope), against 3.7 to 3.6 fF before. The
electrode node's common capacitance falls by 9.2 and 22.8 fF at tt and
ss_cold and rises by 0.4 fF at ff_hot. The supply bench reads 5.75, 9.04
and 0.30 fF of shift at 3.2 pF at tt, ss_cold and ff_hot, so the row is
met at every corner, and the gain row reads -4.73, -5.66 and -5.01%
(-4.73, -5.63 and -4.14% before). The function bench reads -1.28% at tt,
the ripple row 1.70 fF at ss_cold (1.66 before) and step_mim -1.58% at
ff_hot. The supply current is 110.5 uA at tt (100.0 uA before). These
figures come from `signoff sim` runs of the benches before the array
shields of item 17 and the tail-gate filter of item 16. With both, the CI
sign-off run reads 5.92, 9.06 and 0.34 fF on the supply row and -4.33,
-5.84 and -4.82% on the gain row (README), which leaves 0.16% of margin at
ss_cold.

A thick-oxide version was tried first. Its two nfet_g5v0d10v5 switches,
with their gates on vdd, each fed 18 fF of lvt gate, and their higher
threshold put the level inside the swing without a divider. It read 5.20,
8.78 and 3.51 fF on the supply bench and -4.92, -5.78 and -5.15% on the
gain bench, and it was replaced because the macro uses SKY130 1.8 V
devices only. With its gate on vdd an nfet_01v8 follows most of the swing
at every supply despite body effect (comparator input 20.0 fF at ss_cold
and 1.62 V, bench/comp_input.sp on a variant that is not kept), which the
gain row cannot take, so its gate is taken from the divider. One minimum
switch is used, because every switch adds its junction to the input at
all supplies, and two switches on a 7/8 VDD tap read -5.73% on the gain
row at ss_cold.

The whole-loop budget of 2 fF is still missed at tt and ss_cold, because
the compensation follows a threshold and not the delay. At ss_cold the
level stays below most of the swing over the whole range, so almost
nothing is compensated, and the shift there grew from 8.5 to 9.0 fF. Near
cut-off a switch lags the input by an amount that depends on the slope, so
the 3.2 pF sensor takes more than a 2.0 pF node (16.7 against 14.5 fF at
1.98 V at tt), and the reading sees that difference at full weight. At tt
most of the compensation falls in the upper half of the range, so the
3.2 pF reading rises by 7.1 fF from 1.62 to 1.8 V and falls by 1.3 fF
above (a 1.8 V run, now part of the supply deck). With process and
temperature crossed the supply bench read 2.2 fF at ff, 0 C (9.6 before)
and 13.3 fF at ss, 70 C, against 12.4 fF before and 7.6 fF with the
thick-oxide switches, in `signoff sim` runs made before the array shields
of item 17 and the tail-gate filter of item 16. With both, the same
crossing read 12.7 fF (a run of the earlier temperature review on commit
0adc5c7). Both figures were read at the two supply ends only and with
typical passives, so neither is quoted any longer. The crossing table
(doc/crossings.rst) reads the largest excursion over three supplies with
the passives high and low, and gives 8.3 fF at ss, 70 C with them high
and 18.9 fF with them low (`make crossings` on commit e3498b6). There the level enters the swing only near
1.98 V, where the slope-dependent part outweighs the common part.

The compensation also adds mismatch. Its minimum switch sets the level
at which the hold gate joins, and the kit's threshold mismatch is largest
on minimum devices. The offset deck's 20 seeds read a sigma of 0.54% in
the CI run, against 0.40% for the same seeds with the compensation taken
out (a copy of the tree run by hand, not kept), so the 3 sigma band grew
from -1.32..+1.05% to -1.75..+1.47%, inside the offset row's 2.5%. A
larger switch would cut that mismatch but add fixed capacitance to both
inputs, which the gain row at ss_cold has no room for.

A tap at 11/12 VDD (a variant that is not kept) read 2.84, 9.13 and
6.55 fF at the three corners and 7.0 fF at ss, 70 C, and its 3.2 pF
reading rose only 2.8 fF from 1.62 to 1.8 V at tt. It read -5.75% on the
gain row at ss_cold, so the 8/9 tap is kept for that row's margin. The
channel figures come from the supply and gain benches on the extracted
core, run with `signoff sim` at each corner.

9 Tap drain that followed the period
------------------------------------

The first channel's V_L filters sagged 1.63 mV (sensor) and 2.10 mV
(reference) while running at 3.2 pF and 2.0 pF, so the two swings
differed by 0.145%, about -4.6 fF at 3.2 pF, and the reference period
drifted 1% over the first 3 us after en.

Cause: on the falling ramp the input pair's common source follows the
input down while the reference input sits on V_L, so the reference
device's gate and drain capacitance take charge from the V_L filter every
period. The filter's 100 kohm turned that charge into a sag proportional to
the oscillator's frequency.

Fix: the smaller input pair takes about 2.4 times less charge, and each
filter is now 25 kohm into 6.6 pF of nfet_01v8_lvt gate instead of
100 kohm into 3.6 pF of MIM. The time constant with the ladder stays 0.7
to 1.2 us, so 23 MHz ripple is still held below 0.3 mV pp. The taps
review run (`make taps`) gives the swing difference in the README.

10 Step row, second and third attempts
--------------------------------------

The scaled 100 fF step reads the electrode against the on-chip step, so
it carries the step's own corner. Two other step devices were tried, each
sized to equal the MIM step at tt and switched as the MIM step is. The
figures of the two attempts come from the core-level capacitance deck
review/step_options.sp (`make step-options`), which reads the scaled step
without loop dynamics. The gain-row column is an estimate from the
channel's gain figures and each attempt's ratio to the MIM step. The deck
reads the core's schematic, which lacks the edge capacitance that
extraction adds to each MIM unit, so its own MIM case reads about 6% high
and is not used here.

.. list-table::
   :header-rows: 1

   * - Step device
     - tt
     - ss_cold
     - ff_hot
     - Gain row, estimate
   * - MIM (first attempt, kept), channel on the extracted core
     - see README
     - see README
     - see README
     - see README
   * - nfet_01v8 gate, W 5.25 L 5 (second)
     - -0.98%
     - +0.30%
     - -1.55%
     - -4.1, -17.9, +11.0%
   * - MIM and cap_var_lvt in parallel (third)
     - -1.00%
     - -1.28%
     - -0.91%
     - -4.1, -16.6, +10.2%

Cause: the gain row needs the step to follow the MIM reference, and the
step row needs it to be absolute. With the kit's MIM spread of +13.6% and
-12.7% (bench cap_corners, `make step-options`) the two ranges are about
11% apart at ss_cold, and would overlap only for a spread under about
9.7%. Every metal capacitor of the kit moves with the MIM, and the front
end capacitors follow the process corner instead.

Fix: none that holds both rows. The MIM step stays, the locked step row
stays unmet with its best figure, and two project rows gate what can be
reached: the scaled step within 3% at tt, and within 3% at every corner
after the simulated MIM corner factor (bench/mim_factor.sp) is divided
out. The blended step of the third attempt also holds only on the locked
pairing of process and cap corners, and reads +11.6% and -11.2% at the
crossings ss with cap low and ff with cap high.

11 Single-gate keeper latch
---------------------------

A latch whose state node follows cmp through one tri-state gate, held by
a weak keeper, was tried to take two gates out of the loop. Its set delay
was 0.60 ns at tt against 0.27 ns for the set/reset latch
(bench/latch.sp on the variant, which is not kept), because the three-high PMOS stack drives the state node
slowly, and the 3.2 pF supply shift grew. Fix: the set/reset latch stays.

12 Bond-wire supply
-------------------

With a 1.5 nH bond wire and an undamped MOS bank of about 28 pF the supply
rang at about 700 MHz at every latch edge, and the channel transients took
many more short steps than with a resistive supply (runs made by hand).

Cause: the kit's MOS model gives the bank's channels no series resistance.

Fix: tcr_decap puts 12 ohm of res_high_po in series with the bank, close
to the 7 ohm of sqrt(L / C). bench/decap.sp reads a transfer peak of 1.17
and a 16.6 mV droop for a 1.5 mA, 50 ps edge at tt.

13 Source cascode at 1.62 V and 70 C
-----------------------------------

At the crossing ff, 1.62 V, 70 C the source cascode left saturation at
V_H by 61 mV, and at ss, 1.62 V, 70 C by 19 mV, while the source below it
kept 82 and 70 mV (headroom bench, `make crossings`).

Cause: at 1.62 V, V_H leaves 0.32 VDD (0.52 V) for the source, its
cascode and the steering switch. At 70 C the two saturation voltages took
0.237 and 0.21 V and the switch about 50 mV, so no cascode gate could give
both devices 50 mV. A sweep of an ideal vbpc in a scratch copy of the
headroom deck (not kept) found at most 18 mV on both at ff and 29 mV at
ss. The gate itself came from one long pfet_01v8_lvt diode (W 0.42, L 4.7),
which moved less than the short cascode from slow to fast silicon.

First attempt: the vbpc diode became a chain of ten W 0.42, L 0.5 lvt
units, the cascode's own length and flavour, so it follows the cascode's
threshold over process. The margins rose to -17.5 mV at ff and -18.8 mV at
ss, 70 C, as the sweep predicted.

Fix (second attempt): the source path was sized for the hot, low-supply
budget. Each source is four fingers of W 26, L 10 (104 um in all, against
40), which lowers its saturation voltage on the quiet side of the cascode,
and each cascode is W 6, L 0.5 (against 4). Fingers wider than 26 um fail
the latch-up rule LU.3, because the middle of the p-diffusion then lies
more than 15 um from an n-tap. The bias units that copy the source
(tcr_bias) follow, the vbpc leg runs at 0.26 uA through two series
L = 11 units (a single nfet_01v8 longer than 20 um has no model bin, and
L = 20 gave a false operating point at ss), and the vbnc diode became
three series L = 13.9 units, because the sink cascode margin fell to
49 mV at ss, 70 C once the tenth-size unit XMPB carried a true tenth. The
least margin is now 57.5 mV at ss, 70 C, 59.4 mV at ff, 1.62 V, 70 C and
63.2 mV at ss_cold (headroom bench at the ten corners of
review/crossings.toml, commit 30938bf). The gain row at ss_cold gave up
0.16% for the larger source and cascode drains.

14 Reference read 7% large on the extracted core
------------------------------------------------

With the core drawn from 9.85 um MIM units, the 2.6 pF electrode read
-6.7% at tt and equal 2.0 pF capacitors read -5.5% on average over the
offset seeds (a `signoff run signoff/tinycapratio.toml` on the extracted
core), against -1.0% on the schematic.

Cause: extraction adds about 11 fF of edge and strap capacitance to every
unit (plate_ref carried 131 fF, `make layout` then layout/wiring.py after
`signoff extract signoff/core.toml tcr_core`), on top of the model's own
0.2 pF. The electrode is external and carries none of it.

Fix: every unit, reference, test and step alike, is drawn 9.55 um square,
so that each reads 0.2 pF with its edge (plate_ref now 125 fF of wiring on
1.88 pF of MIM). Step and reference keep their ratio, so the gain and
core_step rows do not move.

15 Bias kicked when en releases the oscillators
-----------------------------------------------

With the taps fixed, the 2.6 pF reading over periods 3 to 10 still
differed from the reading over periods 11 to 18 by 0.9 fF at tt and 2.0 fF
at ff_hot (function_settling row, `signoff run` on the extracted core),
against 0.5 fF. Both periods ran about 0.5% short for the first five
periods and recovered over about 1 us.

Cause: with en low the latch held each sink on its node at 0 V, so both
sinks sat in triode. Releasing en took them into saturation at once, which
kicked vbn by about 20 mV and vbp by a few mV (a probe of the function deck
run by hand). Both oscillators ran fast until the bias recovered through
its diodes, and the two oscillators' windows cover different spans of
that recovery.

Fix: with en low the latch now parks the source and the sink on their rail
dumps, as between ramps, and the node reaches vss through the source's own
NMOS switch and dump (up and dn_b become NAND gates with en, dn a NOR with
en_b). The function deck then read 0.03 fF between the two windows at tt.

16 Oscillators lock at half a period
------------------------------------

Started half a period apart, the sensor at 2.0 pF and the reference
locked: the reading sat at exactly 2.0 pF, and a 1 fF step read 2.62 fF
one way and -0.01 fF the other (pulling run at tt, review/pulling.sp).
From the aligned start the steps read 0.99 and 1.13 fF.

Cause: both comparator tails hung on one vbcmp line. When a comparator
crosses V_L its reference input is precharged to V_H, its tail rises by
0.3 V, and the tail's Cgd kicked vbcmp by 4.8 mV for about 3 ns. At half
a period that kick falls in the other comparator's V_H decision and cut
its delay by 0.04 to 0.08 ns, so each oscillator shortened the other's
period. The lock run (review/lock.sp at tt, 2.001 pF, `make lock`) read a
period difference of -0.014 ns from the half-period start against
-0.196 ns with vbcmp split between the comparators. Splitting the core's
gate lines or the ladder, or removing the bond wire, left the lock in
place. These splits were made in copies of the lock run's netlist and are
not kept.

Fix: each comparator's tail gate reaches vbcmp through 100 kohm with
1 pF of MIM to vss, so the kick stays on its own gate (1.0 mV) and the
other tail moves by under 20 uV. With the filter and the array shields of
item 17, the lock run reads -0.48 ns from the half-period start with the
phase moving, and the pulling run reads the four phases within 0.17 fF
and the 1 fF steps as 0.95 to 0.96 fF from both starts (`make pulling` at
tt). At ss_cold, with an electrode matched to the reference in copies of
the lock run, the lock also went away, but the reading still moved by 0.4
to 0.8 fF with the starting phase. That residual is not a lock and its
path is not found.

17 Test plate coupled to the reference plate
--------------------------------------------

In test mode, with the step added, both oscillators' single periods
wobbled by 2.8 ns peak to peak at tt over about nine periods, and the ratio
period by period by 0.37% (the CI run's gain deck waveform, read by
review/beat.py). The gain deck's reading moved by 1% of the step between
windows of two and four periods (design review, finding 28).

Cause: the interleaved MIM array put reference and test units side by side
across 2 um gaps, and the extracted core coupled plate_ref to plate_test by
7.2 fF and to plate_step by 2.9 fF (layout/wiring.py). A plate that ramps
at 2.4 mV/ns injects 24 nA, about 0.5% of the 5 uA ramp current, into the
other plate, with a sign that follows its own ramp direction. The two
periods differ by 11% in that state, so the relative phase turns slowly
and each window read a different part of the beat.

Fix: grounded met4 strips, on vias to the grounded bottom plate, run down
every gap between columns, and the test link and step drop in the middle
gaps keep to the side of their own column, 0.4 um from the wide plates as
the met4 rules ask. The two tracks of plate_ref and plate_test below the
array are no longer neighbours. The coupling falls to 0.9 fF to plate_test
and 1.0 fF to plate_step, plate_ref gains 2 fF, and the period wobble falls
to 0.6 ns at tt (make beat). DRC and LVS of signoff/core.toml stay clean.


18 Sense port read 4% high in the model's first cut
---------------------------------------------------

The model's first cut took each node's capacitance from a 100 kHz AC reading
at its sense port with the core charging, as the core bench does. Its
periods came out 3.9% longer than the 2.0 pF channel's at tt (model bench,
signoff sim at tt), far outside the 2% that the model must hold.

Cause: with the port held by a voltage source, the whole ramp current of
about 5 uA flowed through the sense switch, and a switch that carries
current acts as a common-gate stage. The electrode's plate moved 1.042 V
for each volt at the port, so the port read the 2.0 pF electrode as
2.084 pF. In the loop the sense switch carries no current.

Fix: the model's port deck (bench/model/ports.sp) turns on the source and
the sink of each oscillator together, so only their difference, about
0.18 uA, flows through the sense switch, and both drain nodes load the node
as the switchovers do on average. The model's periods then lie within
0.07% of the channel's at tt, -0.87% at ss_cold and +1.01% at ff_hot. The
core bench reads the test step as a ratio of two ports that both carry the
ramp current, so it is affected much less. It now reads in the balanced
state as well, which moves core_step from -0.81% to -1.04% at tt (the
core bench before and after, `signoff sim` at tt).

19 Counter words at the top of the range
----------------------------------------

The counter's first cut failed two cases of its testbench (make counter): a
window that ended exactly as its word reached 16383 gave that word without
overflow, and a window that opened after the watchdog's first half and then
stopped read 14766 with overflow set, instead of the saturated 16383.

Cause: the saturation flag was set only on the clock after the word reached
its top, and the watchdog saturated only windows that had not opened.

Fix: the flag is set as the word reaches 16383, and the watchdog saturates
every window that is still open when it ends the conversion
(rtl/tcr_counter.sv).

20 Well taps too far from the middle of the matched rows
---------------------------------------------------------

The first common-centroid drawing of the sources (dummy, R, S, S, R,
dummy, two 20 um fingers a device) failed the latch-up rule LU.3 in the
core's DRC.

Cause: the four active fingers share one p-diffusion 41 um wide, and its
middle lay more than 15 um from the side taps and the vdd rail.

Fix: an n-tap strip runs beyond the gate heads, joined to both side taps,
with the well extended to cover it. When the sources grew to four 26 um
fingers a device (item 13), the row became dummy, R, S, S, R, R, S, S, R,
dummy, which keeps the common centroid and the tap distance. The core
configuration ends SIGNOFF PASS (DRC and LVS clean).

21 Gate offset sources stall KLU
--------------------------------

The gradient review run puts a voltage source in series with each matched
finger's gate. With KLU the channel transient then crawled at about
0.1 ns steps (0.16 us of simulated time in 11 minutes).

Cause: not found. A controlled source in place of each voltage source, or
the Sparse 1.3 solver, runs at the usual speed.

Fix: the gradient deck (review/gradient.sp) sets `.options sparse`. The
sign-off decks keep KLU.


22 Model period 2% short at ss_cold
-----------------------------------

After the source path was resized (item 13), the model's periods ran
2.07% short of the channel's at ss_cold, past the 2% of the model
agreement row (CI run of commit 2bb593d), while tt and ff_hot read +0.28%
and +1.10%.

Cause: the model's port deck (bench/model/ports.sp) reads the node's
capacitance with the source and the sink on together (item 18), and its
bias replicas no longer gave them equal currents. About 0.36 uA flowed
through the sense switch at ss_cold, and the port read the sensor node
21 fF low. Each 0.1 uA through the sense switch moves the reading by about
7 fF, and the port's reading against its DC level showed a 50 fF step
between 0.50 and 0.57 VDD that the balanced deck does not have.

Fix: the port deck trims its source bias by two operating points and a
linear step until the sense switch carries no DC current (under 1 nA),
then reads both ports. The model now agrees within -0.91%, -0.06% and
+1.00% at ss_cold, tt and ff_hot (`signoff sim` of the model bench at each
corner on commit 981c5b8's deck).


23 Offset 6% high on the schematic core
---------------------------------------

The offset row, which the specification judges on the schematic, read
mean +5.79% and 3 sigma +4.50% to +7.07% against 2.5% over 20 seeds at
tt, once the channel ran with tcr_core on its schematic (signoff run of
signoff/schematic.toml on commit 20685ea). Every configuration until then
had simulated the drawn core, which read -1.98% to +1.35%.

Cause: the MIM units are drawn 9.55 um square, so that each reads 0.2 pF
with the edge and strap capacitance that extraction adds. The schematic
carried none of it, so its reference was about 1.88 pF against the 2.0 pF
electrode.

Fix: circuits/tcr_core_wires.sp holds the plates' estimated wire load
(116, 121 and 16 fF to vss on the reference, test and step plates), which
make schematic adds inside the core's schematic view. circuits/tcr_core.sp
stays as drawn, because LVS refuses ideal elements in a drawn cell's
schematic, and make wires fails where an estimate is more than 2 fF from
the extracted core. The row now reads -1.27% to +1.14% (mean -0.06%,
sigma 0.40%; signoff run of signoff/schematic.toml on a clean clone of
commit d9e49a3).
