Crossing corners
================

1 Corners
---------

The locked corners tie process, supply, temperature and passives together:
ss_cold is slow silicon at 1.62 V and 0 C with res and cap high, and ff_hot
is fast silicon at 1.98 V and 70 C with res and cap low. The crossings pair
them the other way. They are run once, outside CI, on each block's shortest
bench, and are defined in review/crossings.toml, which includes the locked
limits and adds the four corners below.

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - res and cap
   * - ss_cold_rc_typical
     - ss
     - 1.62
     - 0
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 70
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 70
     - high

`make crossings` runs every bench of review/crossings.toml at tt and at
each crossing corner, one `signoff sim` run each with its own folder
build/crossings/BENCH_CORNER, and collects the printed figures in
build/crossings/table.md. A run that fails or prints no figure fails the
target. A locked row that the bench feeds is judged at every corner of
the run, and its verdicts are listed under the table. Another block's bench
is added with one [[bench]] entry in review/crossings.toml.

2 Benches
---------

Six block benches are run at the crossings, on the core's extracted
netlist and the other blocks' schematics.

bench/bias.sp feeds tcr_bias from the bench's 5 uA through 100 Mohm from a
supply of its own. tcr_core and both comparators load the bias lines as in
the channel. Four operating points steer the sensor source and then its
sink into elec, held at V_L and at V_H, while the reference pair does the
opposite. Every current is read at a source of its own, so in_ua is the
current that enters ibias.

bench/ladder.sp loads every filtered tap of tcr_ladder with 48 fF and every
precharge tap with 45 fF (channel wire load plus the gate of a comparator
input pair). It reads the taps at the operating point, the 23 MHz
attenuation from vdd to each filtered tap by .ac, and each filter's time
constant as the time to 63.2% of the tap's move after a 100 mV step on vdd.
It probes the ladder's ports only.

bench/headroom.sp is the core's shortest bench and feeds the locked
headroom row.

bench/comp.sp ramps one comparator's input through each tap at the slopes
of a 3.2 pF and a 2.0 pF node, at both supply ends, and fits each delay as
t_d + V0 / slope. It also times the reference switching after a select
step. bench/latch.sp toggles the latch from a driven cmp with the real
steering switches as its load, and reads its delays, its blanking window,
any kick that gets through and the idle state with en low. bench/decap.sp
feeds tcr_decap through the bench's bond wire and reads the transfer peak
and the droop for one latch edge.

3 Results
---------

Each block's shortest bench ran on the core's extracted netlist and the
other blocks' schematics at tt and at each crossing. The table below gives
the main figures, all from `make crossings` on commit 0adc5c7, whose
comparator carries the tail-gate filter and the supply compensation
(build/crossings/table.md holds every figure and the run times).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Source current over input, at V_H
     - 0.984
     - 0.981
     - 0.987
     - 0.981
     - 0.996
   * - Sink current over input, at V_L
     - 1.02
     - 1.02
     - 1.03
     - 1.02
     - 1.03
   * - Comparator tail (uA)
     - 9.81
     - 9.58
     - 9.76
     - 9.58
     - 10
   * - Worst tap ripple, 20 mV pp at 23 MHz (uV pp)
     - 147
     - 153
     - 142
     - 179
     - 124
   * - Filter time constant, V_H (us)
     - 0.72
     - 0.693
     - 0.743
     - 0.592
     - 0.857
   * - Filter time constant, V_L (us)
     - 1.06
     - 1.02
     - 1.09
     - 0.87
     - 1.26
   * - Source cascode margin (mV)
     - 78.6
     - 60.7
     - -61.2
     - 60.7
     - 64.8
   * - Comparator tail margin (mV)
     - 166
     - 61.9
     - 130
     - 61.9
     - 275
   * - Least margin (mV)
     - 78.6
     - 60.7
     - -61.2
     - 60.7
     - 64.8
   * - Comparator t_d at V_H, 1.62 V (ns)
     - 1.22
     - 1.5
     - 0.978
     - 1.5
     - 0.978
   * - Comparator t_d at V_H, 1.98 V (ns)
     - 0.989
     - 1.19
     - 0.807
     - 1.19
     - 0.807
   * - Comparator C_d shift, 1.62 to 1.98 V (fF)
     - -11.9
     - -14.7
     - -8.64
     - -14.7
     - -8.64
   * - Reference switching, longest (ns)
     - 32.5
     - 35.8
     - 29.7
     - 35.8
     - 29.7
   * - Latch set delay (ns)
     - 0.294
     - 0.433
     - 0.305
     - 0.433
     - 0.231
   * - Latch reset delay (ns)
     - 0.295
     - 0.428
     - 0.313
     - 0.428
     - 0.232
   * - Latch blanking, shortest (ns)
     - 41.4
     - 53.9
     - 48.8
     - 53.9
     - 36
   * - Kicks through the blanking
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply transfer peak with the bond wire
     - 1.17
     - 1.17
     - 1.17
     - 1.22
     - 1.14
   * - Droop for a 1.5 mA latch edge (mV)
     - 16.6
     - 16.5
     - 16.7
     - 14.8
     - 18.3

The tap ripple is the largest on a filtered tap for 20 mV peak to peak on
vdd at 23 MHz. The comparator's t_d is the time-like part of its delay,
fitted from ramps at the slopes of a 3.2 pF and a 2.0 pF node.

4 Findings
----------

The source cascode leaves saturation at V_H at ff_hot_low_supply. Its
margin is -61 mV while the source device below it keeps 82 mV, so the
source pair has only about 21 mV to spare over its two saturation voltages
in the 0.52 V between the 1.62 V supply and V_H. The locked headroom row
(at least 50 mV, judged at ss_cold) is therefore missed at this crossing,
and `make crossings` prints that verdict. The source current at V_H falls
0.9% below its value at V_L there, against 0.3% at tt. Both oscillators
see the same loss, which cancels in the ratio to first order. The case is
listed here and is not mended yet.

The comparator's supply compensation rests on a MOS threshold, so the
loop blocks and the supply bench also run with process and temperature
crossed (`make temperature`, review/temperature.toml, run on the
circuits of commit 0adc5c7). There the supply bench reads 12.7 fF of shift
at 3.2 pF at ss, 70 C, above the row's 10 fF, and 2.0 fF at ff, 0 C. The
comparator without the compensation read 12.4 fF at ss, 70 C (doc/failures.rst
item 8). The case is listed here and is not mended yet, and
`make temperature` fails while it stands.

Every other figure stays within its budget at every crossing. The taps
hold their fractions, and the precharge levels sit within 0.04 mV of their
taps. The shortest tap filter time constant, 0.59 us at ss_cold_rc_low,
meets the 0.35 us budget, and the worst tap ripple there is 179 uV peak to
peak against 0.3 mV. The comparator's reference switching ends within
36 ns at every crossing, inside the latch's shortest blanking window at
the same corner, and no kick gets through the blanking. The decoupling
keeps the supply transfer peak under 1.25 at every crossing. The channel
decks were not run at the crossings.
