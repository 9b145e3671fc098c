Crossing corners
================

1 Corners
---------

The locked corners tie process, supply, temperature and passives together:
ss_cold is slow silicon at 1.62 V and 0 C with res and cap high, and ff_hot
is fast silicon at 1.98 V and 70 C with res and cap low. The specification's
ranges also allow the other pairings. Each crossing below keeps the
process's own supply end and moves temperature and passives, and one more
puts fast silicon at 1.62 V and 70 C. They are defined in
review/crossings.toml, which includes the locked limits and adds them.

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - res and cap
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ss_hot_rc_high
     - ss
     - 1.62
     - 70
     - high
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 70
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - 0
     - high
   * - ff_cold_rc_low
     - ff
     - 1.98
     - 0
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 70
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 70
     - typical

`make crossings` runs every bench of review/crossings.toml at tt and at
each crossing, one `signoff sim` run each in its own folder under
build/crossings, and collects the printed figures in
build/crossings/table.md. A run that fails or prints no figure fails the
target. A locked row that a bench feeds is judged at every corner of the
run, and its verdicts are listed under the table.

2 Benches
---------

Seven block benches and the supply deck are run at the crossings, on the
core's extracted netlist and the other blocks' schematics.

bench/bias.sp feeds tcr_bias from the bench's 5 uA through 100 Mohm from a
supply of its own, with tcr_core and both comparators loading the bias
lines as in the channel. It steers the sensor source and then its sink into
elec, held at V_L and at V_H, and reads every current at a source of its
own. bench/ladder.sp loads the taps as in the channel and reads their
fractions, the 23 MHz attenuation from vdd and each filter's time constant.
bench/headroom.sp is the core's shortest bench and feeds the locked
headroom row. bench/comp.sp ramps one comparator's input through each tap at
the slopes of a 3.2 pF and a 2.0 pF node at both supply ends, fits each
delay as t_d + V0 / slope, and times the reference switching.
bench/comp_input.sp reads the comparator's input capacitance along the
ramp. bench/latch.sp toggles the latch from a driven cmp with the real
steering switches as its load. bench/decap.sp feeds tcr_decap through the
bench's bond wire. bench/supply.sp reads the 2.0 and 3.2 pF channel at
1.62, 1.8 and 1.98 V, and prints the largest excursion of each reading.

3 Results
---------

The table below gives the main figures, all from `make crossings` on
commit e3498b6 (build/crossings/table.md holds every figure). Its circuits
carry the source path sized for 1.62 V and 70 C (doc/failures.rst item 13)
and the comparator's threshold-following supply compensation
(doc/failures.rst item 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_rc_low
     - ss_hot_rc_high
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_cold_rc_low
     - ff_hot_rc_high
     - ff_hot_low_supply
   * - Source current over input at V_H
     - 0.963
     - 0.957
     - 0.956
     - 0.956
     - 0.973
     - 0.973
     - 0.981
     - 0.974
   * - Sink current over input at V_L
     - 0.954
     - 0.929
     - 0.954
     - 0.954
     - 0.960
     - 0.960
     - 0.984
     - 0.983
   * - Comparator tail (uA)
     - 9.65
     - 9.40
     - 9.47
     - 9.47
     - 9.87
     - 9.87
     - 9.89
     - 9.63
   * - Source margin at V_H (mV)
     - 76.6
     - 75.8
     - 92.0
     - 92.0
     - 65.5
     - 65.5
     - 78.6
     - 70.4
   * - Source cascode margin at V_H (mV)
     - 188.3
     - 143.7
     - 72.1
     - 72.1
     - 278.1
     - 278.1
     - 208.6
     - 81.6
   * - Sink margin at V_L (mV)
     - 84.6
     - 102.4
     - 103.2
     - 103.2
     - 67.2
     - 67.2
     - 64.5
     - 59.4
   * - Sink cascode margin at V_L (mV)
     - 275.0
     - 150.5
     - 57.5
     - 57.5
     - 433.9
     - 433.9
     - 335.6
     - 159.9
   * - Comparator tail margin at V_L (mV)
     - 167.0
     - 63.2
     - 81.5
     - 81.5
     - 256.7
     - 256.7
     - 275.8
     - 131.0
   * - Least margin (mV)
     - 76.6
     - 63.2
     - 57.5
     - 57.5
     - 65.5
     - 65.5
     - 64.5
     - 59.4
   * - Worst tap ripple, 20 mV pp at 23 MHz (uV pp)
     - 147.2
     - 179.1
     - 131.0
     - 174.3
     - 127.0
     - 169.0
     - 123.5
     - 142.4
   * - Filter time constant, V_H (us)
     - 0.720
     - 0.592
     - 0.809
     - 0.608
     - 0.834
     - 0.626
     - 0.857
     - 0.743
   * - Filter time constant, V_L (us)
     - 1.06
     - 0.870
     - 1.19
     - 0.891
     - 1.23
     - 0.924
     - 1.26
     - 1.09
   * - Comparator t_d at V_H, 1.62 V (ns)
     - 1.23
     - 1.51
     - 1.48
     - 1.48
     - 1.01
     - 1.01
     - 0.983
     - 0.983
   * - Comparator t_d at V_H, 1.98 V (ns)
     - 0.996
     - 1.20
     - 1.26
     - 1.26
     - 0.773
     - 0.773
     - 0.811
     - 0.811
   * - Comparator C_d shift, 1.62 to 1.98 V (fF)
     - -12.0
     - -14.7
     - -13.3
     - -13.3
     - -10.1
     - -10.1
     - -8.71
     - -8.71
   * - Comparator input capacitance shift, 3.2 pF slope (fF)
     - 12.4
     - 0.554
     - 6.81
     - 6.80
     - 14.5
     - 14.5
     - 10.2
     - 10.1
   * - Reference switching, longest (ns)
     - 32.5
     - 35.8
     - 35.5
     - 35.5
     - 29.8
     - 29.8
     - 29.7
     - 29.7
   * - Latch set delay (ns)
     - 0.294
     - 0.433
     - 0.429
     - 0.429
     - 0.222
     - 0.222
     - 0.231
     - 0.305
   * - Latch blanking, shortest (ns)
     - 41.4
     - 53.9
     - 63.2
     - 63.2
     - 28.9
     - 28.9
     - 36.0
     - 48.8
   * - Kicks through the blanking
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply transfer peak with the bond wire
     - 1.17
     - 1.22
     - 1.14
     - 1.22
     - 1.14
     - 1.22
     - 1.14
     - 1.17
   * - Droop for a 1.5 mA latch edge (mV)
     - 16.6
     - 14.8
     - 18.2
     - 15.0
     - 18.1
     - 14.8
     - 18.3
     - 16.7
   * - Supply excursion, 2.0 pF (fF)
     - 0.871
     - 4.40
     - 1.35
     - 4.21
     - 0.778
     - 1.62
     - 0.785
     - 0.777
   * - Supply excursion, 3.2 pF (fF)
     - 7.24
     - 20.0
     - 8.30
     - 18.9
     - 2.38
     - 6.14
     - 1.20
     - 1.66

The tap ripple is the largest on a filtered tap for 20 mV peak to peak on
vdd at 23 MHz. The comparator's t_d is the time-like part of its delay.
The supply excursion is the largest reading less the smallest over the
three supplies.

4 Findings
----------

The 3.2 pF supply row is missed at slow silicon with the passives low:
20.0 fF at 0 C and 18.9 fF at 70 C, against 10 fF. There the reference MIM
is 12.7% low, so the reading's sensitivity to a capacitance common to both
nodes rises to about 0.9, and the comparator's delay, which falls with the
supply by 14.7 and 13.3 fF of C_d, is compensated least at slow silicon
(doc/failures.rst item 8). The same pairings with the passives high read
8.3 fF at 70 C, and 8.9 fF at ss_cold in the sign-off run, so the passives
set the miss. The 2.0 pF row holds at every crossing (4.4 fF at most). The
repair is a loop whose time-like delay scales as VDD / I_bias, which the
crossing rows will judge.

Every headroom margin holds at every crossing. The least is 57.5 mV at
ss, 1.62 V, 70 C (sink cascode) and 59.4 mV at ff, 1.62 V, 70 C (sink),
after the source path was sized for the hot, low-supply budget. Before
that, the source cascode read -61 mV at ff, 1.62 V, 70 C and -19 mV at
ss, 1.62 V, 70 C.

Every other figure stays within its budget. The shortest tap filter time
constant, 0.59 us at ss_cold_rc_low, meets the 0.35 us budget, and the
worst tap ripple there is 179 uV peak to peak against 0.3 mV. The
comparator's reference switching ends within 36 ns at every crossing,
inside the latch's shortest blanking window at the same corner and supply.
The closest case is ff_cold, where the switching takes 29.8 ns at 1.62 V
and 17.5 ns at 1.98 V (the comp run's log) against 40.9 and 28.9 ns of
blanking, and no kick gets through the blanking at any crossing. The
decoupling keeps the supply transfer peak under 1.25 at every crossing.
The source currents sit 2 to 5% under the bench current at V_H, equally in
both oscillators, because the bias reference runs its units in series.

5 Crossing rows in CI
---------------------

signoff/crossings.toml runs in CI the supply deck at the three crossings
where the table above leaves the supply rows the least margin
(ss_cold_rc_low, ss_hot_rc_low and ss_hot_rc_high) and the headroom deck at
the two 1.62 V, 70 C crossings, with project rows at the specification's
limits (10 fF and 50 mV). It includes no locked file, because its corners
are its own. The 3.2 pF supply row at the two cap-low crossings stands in
signoff/pending with its figures until the loop delay is repaired.
