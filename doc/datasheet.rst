tinycapratio datasheet
======================

1 Description
-------------

tinycapratio is a capacitance-to-ratio readout macro for a label-free DNA
hybridization array. It reads one grounded interdigitated electrode of 2.0
to 3.2 pF as the period ratio of two relaxation oscillators on SKY130 1.8 V
devices, and runs from 1.62 to 1.98 V and 0 to 70 C. The sensor oscillator
ramps the electrode and the reference oscillator ramps an on-chip 2.0 pF
cap_mim_m3_1. Both take 5 uA from one bench bias and compare against one
threshold pair at 0.46 VDD and 0.68 VDD, so swing, current and supply cancel
in the ratio to first order. A SystemVerilog reciprocal counter synchronizes
both oscillators to a 100 MHz clock and counts it over 128 periods of each
into two 14-bit words. The host forms the reading

    C_s = (count_s / count_r) x 2.0 pF

and corrects offset and gain against the on-chip test capacitors.

2 Block diagram
---------------

The channel is one SPICE netlist of six hand-written leaf blocks, and the
counter is one SystemVerilog module.

::

                 vbp vbpc vbn vbnc                          elec (electrode pad)
   ibias -->[tcr_bias]------------------->[   tcr_core   ]<------
                 | vbcmp                   | sources, sinks,
                 |               vhold --->| steering, force/sense,
   [tcr_ladder]--+--------------------+    | 2.0 pF ref, test, step
     | vh_s vl_s ph_s pl_s            |    +---------------------+
     |                  vh_r vl_r ph_r pl_r     sense_s  ^       sense_r
     v                                v            |     | up/dn    |
   [tcr_comp s]<---------------- sense_s           |     |          |
     | cmp_s                    [tcr_comp r]<-------------------- sense_r
     v                             | cmp_r               |
   [tcr_latch s]--up/dn, sel--+    v                     |
     | osc_s                  [tcr_latch r]--up/dn, sel--+
     v                             | osc_r
   [tcr_counter] <-----------------+     en, tsel, tstep --> channel
     | count_s, count_r, done, overflow, step
     v
   host

3 Pins
------

The channel's pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, shared with the array's digital counters
   * - ibias
     - in
     - 5 uA bias current from the host
   * - elec
     - in/out
     - electrode pad, 2.0 to 3.2 pF to ground
   * - en
     - in
     - oscillator enable from the counter; low holds both nodes at vss
   * - tsel, tstep
     - in
     - test mode: 2.0 pF test MIM in place of the electrode, then the 0.2 pF step
   * - osc_s, osc_r
     - out
     - sensor and reference oscillator outputs, high while charging

The counter's ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 100 MHz count clock from the host
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - starts one conversion, sampled on clk while en is low
   * - test
     - in
     - 1
     - test mode for the conversions that it starts
   * - osc_s, osc_r
     - in
     - 1
     - oscillator outputs, asynchronous to clk
   * - count_s, count_r
     - out
     - 14
     - clk cycles over 128 periods of each oscillator
   * - done, overflow, step
     - out
     - 1
     - words valid, a word saturated or the watchdog ended the conversion, the step MIM was in
   * - tsel, tstep, en
     - out
     - 1
     - test switches and oscillator enable to the channel

4 Electrical characteristics
----------------------------

The table below gives every row of the specification at each corner, from
the `signoff run signoff/tinycapratio.toml` of the CI run (.ci/run, make
test) on a clean clone of commit 7d6451a on 2026-12-21, which ended SIGNOFF
OPEN. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and
cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). Every channel
figure simulates the matched core drawn and extracted (capacitance only)
with every other block on its schematic, and is marked extracted, except
the offset. The specification judges the offset on the schematic, so its
figure comes from `signoff run signoff/schematic.toml` on a clean clone of
commit d9e49a3, with every block on its schematic and the core's plates
carrying their estimated wire load (116, 121 and 16 fF to vss on the
reference, test and step plates, within 2 fF of the drawn core), and is
marked schematic. Model
figures come from the model bench at the same corner, whose noise terms are
estimates from .noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - 2.6 pF reading error from the counter's words (%)
     - -5 to 5 at tt, -20 to 20
     - -1.49
     - -12.36
     - +11.04
     - extracted
   * - Reading over periods 11 to 18 against 3 to 10 (fF)
     - 0.5 max
     - 0.03
     - 0.09
     - 0.09
     - extracted
   * - Start-up after a 5 us supply ramp (us)
     - 5 max
     - 1.54
     - 1.43
     - 1.52
     - extracted
   * - Least saturation margin at 1.62 V (mV)
     - 50 min
     -
     - 63.2
     -
     - extracted
   * - Offset, equal 2.0 pF, mean minus and plus 3 sigma of 20 seeds (%)
     - -2.5 to 2.5
     - -1.27 to +1.14
     -
     -
     - schematic
   * - Uncorrected 0.2 pF test step (%)
     - -6 to 6
     - -4.02
     - -5.58
     - -4.61
     - extracted
   * - 100 fF step scaled by the test step (%)
     - -3 to 3
     - -0.98
     - -11.59
     - +11.30
     - extracted, out of reach
   * - Same, simulated MIM corner factor divided out (%)
     - -3 to 3
     - -0.98
     - +0.51
     - -2.87
     - extracted
   * - Supply excursion over 1.62, 1.8 and 1.98 V, 2.0 pF (fF)
     - 10 max
     - 0.87
     - 1.14
     - 0.77
     - extracted
   * - Supply excursion over 1.62, 1.8 and 1.98 V, 3.2 pF (fF)
     - 10 max
     - 7.24
     - 8.88
     - 2.27
     - extracted
   * - Shift under 20 mV pp of 23 MHz ripple, 2.0 pF (fF)
     - 3 max (stretch 1)
     - 0.26
     - 0.75
     - 1.35
     - extracted
   * - Supply current, counter excluded (uA)
     - 150 max
     - 108.7
     -
     -
     - extracted
   * - Resolution at 2.0 pF over 128 periods, quantization included (fF rms)
     - 1 max (stretch 0.5)
     - 0.77
     - 0.75
     - 0.86
     - model, estimate
   * - Model period against the channel's, 2.0 pF (%)
     - -2 to 2
     - -0.06
     - -0.91
     - +1.00
     - model against extracted
   * - Counter testbench, failed checks
     - 0
     - 0
     -
     -
     - Icarus
   * - Counter outputs unknown after reset
     - 0
     - 0
     -
     -
     - Icarus
   * - Routed counter, DRC and antenna violations
     - 0
     - 0
     -
     -
     - routed layout
   * - Counter setup slack at ss, 1.60 V, -40 C, 5% derate (ns)
     - 0 min
     - 0.619
     -
     -
     - routed layout
   * - Counter hold slack at ff, 1.95 V, -40 C, 5% derate (ns)
     - 0 min
     - 0.159
     -
     -
     - routed layout

The counter and flow rows run at no process corner, so they are printed
under tt. The gain and step rows start each state from en low as the
counter does, and read a first window of three periods after two
discarded. The next three periods move the gain row by -0.61, -0.17 and
-0.62% and the MIM-corrected step by +0.54, -0.44 and +0.74%.

The crossing configuration (signoff/crossings.toml) holds the supply and
headroom rows at the crossings of process, temperature and passives where
they have the least margin (doc/crossings.rst). Its figures from the same
run are given in the table below, all on the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - ss, 1.62 V, 0 C, passives low
     - ss, 1.62 V, 70 C, passives high
     - ss, 1.62 V, 70 C, passives low
     - ff, 1.62 V, 70 C
   * - Supply excursion, 2.0 pF (fF)
     - 10 max
     - 4.40
     - 1.35
     - 4.21
     -
   * - Supply excursion, 3.2 pF (fF)
     - 10 max
     - 20.02
     - 8.30
     - 18.88
     -
   * - Least saturation margin (mV)
     - 50 min
     -
     - 57.5
     -
     - 59.4 The flow times the routed counter at the kit's nearest Liberty
views outside the supply range (doc/flow.rst).

The model's terms at each corner are given in the table below, from the
same run. Quantization is one count of the 100 MHz clock at each end of
both words. Jitter is the comparator's threshold noise per crossing over
128 periods of each oscillator, and the current term is the source and
sink noise from 100 Hz to 1 MHz. A seeded Monte Carlo of the counted words
over noisy edges (2,000 conversions) agrees with the closed form.

.. list-table::
   :header-rows: 1

   * - Term (2.0 pF, 128 periods)
     - tt
     - ss_cold
     - ff_hot
   * - Sensor period, model (ns)
     - 348.9
     - 320.1
     - 378.1
   * - Reference period, model (ns)
     - 349.6
     - 359.7
     - 336.0
   * - Sensor C_p, electrode excluded (fF)
     - 72.5
     - 68.2
     - 90.2
   * - Loop delay as capacitance C_d (fF)
     - 33.3
     - 51.6
     - 23.1
   * - Threshold noise per crossing, estimate (uV rms)
     - 648
     - 538
     - 845
   * - Quantization (fF rms)
     - 0.27
     - 0.28
     - 0.27
   * - Jitter (fF rms)
     - 0.61
     - 0.57
     - 0.72
   * - Source and sink noise (fF rms)
     - 0.39
     - 0.40
     - 0.40
   * - Total, closed form (fF rms)
     - 0.77
     - 0.75
     - 0.86
   * - Total, Monte Carlo of the words (fF rms)
     - 0.77
     - 0.72
     - 0.85

Records too long for CI come from the model (`make records`, from the same
run). Its reading is a straight line in the electrode within 0.2 fF from
2.0 to 3.2 pF at every corner, and 64 periods of each oscillator resolve
1.1 to 1.2 fF. Between the supply ends the model interpolates its block
figures linearly in supply. It predicts the largest excursion of the
3.2 pF reading over 1.62, 1.8 and 1.98 V as 5.4, 6.7 and 4.3 fF at tt,
ss_cold and ff_hot (transistors 7.2, 8.9 and 2.3 fF) and the coherent
ripple shift as 0.7 to 0.8 fF (transistors 0.3 to 1.4 fF). It holds the
currents at the corner and leaves out the comparator's own supply
rejection, so these predictions stand beside the transistor rows and
replace none.

5 Typical curves
----------------

The curves below are drawn by `make plots` (tinycapratio/records.py) from
the model parameters and transistor figures of the same run. The first shows
both nodes of the channel at tt with a 2.0 pF electrode, from the model
bench's channel run. Both ramp between the taps at 0.46 VDD and 0.68 VDD,
and the first ramp starts from vss at en.

.. image:: curve_ramps.png

The reading error against the electrode follows from the model at each
corner, and the crosses mark the transistor channel's reading of 2.6 pF
(function bench). The offset at ss_cold and ff_hot is the MIM reference's
cap corner, which the host removes with the test capacitors.

.. image:: curve_reading.png

The reading against supply that the model predicts is drawn for a 2.0 and
a 3.2 pF electrode from 1.62 to 1.98 V, each from its own reading at
1.62 V, with the supply bench's three points beside it. The 3.2 pF reading
moves most, because the common capacitance C_p + C_d pulls the reading
towards the reference.

.. image:: curve_supply.png

Resolution at 2.0 pF improves with the number of periods, because
quantization falls as 1/N and jitter as 1/sqrt(N), towards the source and
sink noise, which lies below the conversion rate and does not average out.

.. image:: curve_resolution.png

The first picture below shows the matched core drawn by layout/tcr_core.py,
and the second the counter placed and routed by the stock OpenROAD flow
(doc/flow.rst).

.. image:: tcr_core_layout.png

.. image:: tcr_counter_layout.png

6 Operation
-----------

6.1 Conversion
~~~~~~~~~~~~~~

A conversion starts when start is sampled high on clk while en is low. The
counter raises en on that clock edge, and both oscillators leave vss
together. Each oscillator's output goes through two flops and an edge flop
on clk. Its third rising edge opens its window and its 131st closes it, so
the first two periods, which start from rest, are discarded, and each word
counts clk cycles over 128 periods. Both ends of a window see the same
synchronizer delay, so a word is the window's length in clock cycles,
rounded either way. done rises four clock edges after the later window
closes, and en falls with it, which stops both oscillators at vss. The
words stay valid until the next start. start must come from the host's clk
domain, because the counter has no synchronizer on it.

The conversion timing is given in the table below for the model's periods
at each corner (model bench, same run). A conversion lasts about 131
periods of the slower oscillator, two discarded, 128 counted and one to
close the window, and four clock cycles more.

.. list-table::
   :header-rows: 1

   * - 2.0 pF electrode
     - tt
     - ss_cold
     - ff_hot
   * - count_s
     - 4466
     - 4098
     - 4840
   * - count_r
     - 4475
     - 4604
     - 4301
   * - start to done (us)
     - 45.8
     - 47.2
     - 49.6

At 3.2 pF the sensor's period grows by about 57%, and the conversion with
it. A whole 128-period conversion of the transistor channel with the
counter in Icarus (`make conversion` at tt, commit ad0df17, doc/cost.rst
section 5) read count_s = 5478 and count_r = 4273 for a 2.6 pF electrode,
a reading of 2564.0 fF (-1.38%).

A word that reaches 16383 saturates and sets overflow. A watchdog of 2^15
clock cycles (328 us) ends a conversion whose oscillator has stopped, sets
overflow and saturates every window still open, so done always follows
start. The largest word in range, 3.2 pF at 1.98 V, is about 7,400, so
overflow only flags a fault.

6.2 Test mode
~~~~~~~~~~~~~

With test high at start, the counter raises tsel for the conversion, and
the sensor oscillator ramps the on-chip 2.0 pF test MIM in place of the
electrode. Every second test conversion also raises tstep, which adds the
0.2 pF step MIM, and the step output marks those words. The host reads the
step as the difference of the two ratios against 0.1, which gives the gain
of the reading (gain row), and scales electrode readings by it (step row).
The electrode is held at the V_L tap of a separate hold string while it is
out of the loop, so the first periods after a change of mode start close to
the swing, and the two discarded periods cover them.

6.3 Start-up
~~~~~~~~~~~~

The bias and ladder start with the supply. The startup row ramps the supply
from 0 to VDD in 5 us with en tied high, and both oscillators give their
fourth rising edge 1.43 to 1.54 us after the end of the ramp (section 4).
In normal use the counter holds en low until the first start.

7 Known limits
--------------

The rows and budgets below are not met. Each is listed in signoff/pending
or in doc/failures.rst with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Best figure
     - Reason
   * - 100 fF step scaled by the test step, limit 3%
     - -0.98% at tt, -11.59% at ss_cold, +11.30% at ff_hot
     - The electrode is absolute, while every on-chip step follows the MIM's cap corner (+13.6%, -12.7%) or the process corner. Three designs were tried (doc/failures.rst item 10). With the simulated MIM factor divided out the step holds 3% at every corner.
   * - Supply excursion at 3.2 pF at slow silicon with the passives low (crossings), limit 10 fF
     - 20.0 fF at 0 C, 18.9 fF at 70 C
     - The comparator's supply compensation follows a MOS threshold and follows least at slow silicon, and with the reference MIM low the reading's sensitivity to the loop's common capacitance is about 0.9 (doc/crossings.rst). The repair is a loop delay that scales as VDD / I_bias.
   * - Sign-off of the rows after the locked step row
     - signoff stops its spec check at the step row
     - signoff 1.6c reads the step row's out_of_reach entries as paths of records, and the locked entries are sentences. Every row's own status is still in signoff's table, and tinycapratio/table_check.py fails on any missed row that is not pending (signoff/pending, tool row).
   * - Resolution stretch, 0.5 fF
     - 0.75 to 0.86 fF
     - The comparator's threshold noise gives 0.57 to 0.72 fF of jitter over 128 periods. The stretch needs about 0.3 mV per crossing, or more than 512 periods (0.49 to 0.54 fF at 512).
   * - Ripple stretch, 1 fF
     - 1.35 fF at ff_hot
     - Met at tt and ss_cold.
   * - Whole-loop C_d change of 2 fF or less from 1.62 to 1.98 V (architecture budget)
     - missed at tt and ss_cold
     - The supply rows are met at every locked corner, with 1.12 fF of margin at ss_cold on the 3.2 pF excursion (doc/failures.rst item 8).
   * - Design margins of 1% on the gain row and 3 fF on the supply rows (design review)
     - 0.42% and 1.12 fF at ss_cold, and 0.13% on the MIM-corrected step at ff_hot
     - The reference node's fixed capacitance and the loop delay set both (doc/design_review.rst).
   * - Kick of one comparator's reference switch on the other's input (design review budget 15 uV)
     - 17.0 and 26.6 uV
     - The pulling run, which the budget stands for, shows no lock (doc/design_review.rst). Not run again on the present core.
   * - CPU of the sign-off runs, 100 core-minutes, and of the function deck, 60 s at tt
     - 159.2 core-minutes (about 89 on the review's machine), function deck 277 s at tt
     - doc/cost.rst.
   * - Eight-column array
     - not built
     - Later work (signoff/pending).
