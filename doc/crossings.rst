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

Three benches are run at the crossings, all on schematic netlists.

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

3 Results
---------

The table below gives the figures of `make crossings` (schematic). The
sensor and reference taps read alike at every corner (tap_match_uv = 0),
so only the sensor taps are listed. Run time is the span of the run
folder, one ngspice thread, with two runs side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Made by
   * - bias.in_ua
     - 5.009
     - 5.007
     - 5.007
     - 5.007
     - 5.011
     - make crossings
   * - bias.source_ua_vl
     - 4.945
     - 4.933
     - 4.987
     - 4.933
     - 5.027
     - make crossings
   * - bias.source_ua_vh
     - 4.929
     - 4.913
     - 4.943
     - 4.913
     - 4.989
     - make crossings
   * - bias.sink_ua_vl
     - 5.116
     - 5.088
     - 5.151
     - 5.088
     - 5.159
     - make crossings
   * - bias.sink_ua_vh
     - 5.117
     - 5.090
     - 5.154
     - 5.090
     - 5.162
     - make crossings
   * - bias.cmp_ua
     - 4.948
     - 4.938
     - 4.934
     - 4.938
     - 4.954
     - make crossings
   * - bias.tail_ua
     - 9.781
     - 9.543
     - 9.722
     - 9.543
     - 9.989
     - make crossings
   * - bias.idd_ua
     - 8.342
     - 8.264
     - 8.376
     - 8.264
     - 8.412
     - make crossings
   * - bias.source_margin_mv
     - 84.99
     - 67.33
     - 81.69
     - 67.33
     - 105.5
     - make crossings
   * - bias.source_cascode_margin_mv
     - 78.80
     - 60.95
     - -60.96
     - 60.95
     - 65.09
     - make crossings
   * - bias.sink_margin_mv
     - 89.28
     - 103.9
     - 64.80
     - 103.9
     - 70.99
     - make crossings
   * - bias.sink_cascode_margin_mv
     - 265.3
     - 139.3
     - 150.9
     - 139.3
     - 326.2
     - make crossings
   * - bias.cmp_cascode_margin_mv
     - 626.2
     - 473.9
     - 404.1
     - 473.9
     - 761.3
     - make crossings
   * - ladder.vh_frac
     - 0.68
     - 0.68
     - 0.68
     - 0.68
     - 0.68
     - make crossings
   * - ladder.vl_frac
     - 0.46
     - 0.46
     - 0.46
     - 0.46
     - 0.46
     - make crossings
   * - ladder.hold_frac
     - 0.46
     - 0.46
     - 0.46
     - 0.46
     - 0.46
     - make crossings
   * - ladder.ph_s_offset_mv
     - -0.0081
     - -0.0078
     - -0.0065
     - -0.0086
     - -0.0076
     - make crossings
   * - ladder.pl_s_offset_mv
     - 0.0168
     - 0.0107
     - 0.0225
     - 0.0031
     - 0.0314
     - make crossings
   * - ladder.idd_ua
     - 18.70
     - 17.30
     - 16.21
     - 20.25
     - 17.42
     - make crossings
   * - ladder.ripple_vh_s_db
     - 43.33
     - 43.01
     - 43.76
     - 40.58
     - 45.87
     - make crossings
   * - ladder.ripple_vl_s_db
     - 50.01
     - 49.74
     - 50.38
     - 47.32
     - 52.49
     - make crossings
   * - ladder.ripple_worst_uv_pp
     - 136.3
     - 141.5
     - 129.8
     - 187.1
     - 101.8
     - make crossings
   * - ladder.tau_vh_s_us
     - 0.711
     - 0.686
     - 0.746
     - 0.518
     - 0.951
     - make crossings
   * - ladder.tau_vl_s_us
     - 0.918
     - 0.887
     - 0.960
     - 0.671
     - 1.223
     - make crossings
   * - headroom.margin_mv
     - 78.57
     - 57.31
     - -61.18
     - 57.31
     - 64.85
     - make crossings
   * - bias run time (s)
     - 2.8
     - 3.2
     - 3.3
     - 3.3
     - 2.8
     - make crossings
   * - ladder run time (s)
     - 0.61
     - 0.61
     - 0.62
     - 0.43
     - 0.61
     - make crossings
   * - headroom run time (s)
     - 1.4
     - 1.6
     - 1.6
     - 1.4
     - 1.5
     - make crossings

ripple_worst_uv_pp is the largest ripple on a filtered tap for 20 mV peak to
peak on vdd at 23 MHz. The precharge offsets are ph_s against vh_s and
pl_s against vl_s.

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

Every other figure stays within its budget at every crossing. The taps
hold their fractions, and the precharge levels sit within 0.04 mV of their
taps. The shortest tap filter time constant, 0.52 us at ss_cold_rc_low,
meets the 0.35 us budget, and the worst tap ripple there is 187 uV peak to
peak against 0.3 mV. The bias draws at most 8.4 uA against 10 uA. The
comparator, latch and channel benches were not run at the crossings.
