# tinycapratio

tinycapratio is a capacitance-to-ratio readout macro for a label-free DNA
hybridization array. It reads one grounded interdigitated electrode of 2.0 to
3.2 pF as the period ratio of two relaxation oscillators on SKY130 1.8 V
devices, and resolves 1 fF rms at 2.0 pF (0.75 to 0.86 fF over the corners,
model). The sensor oscillator ramps
the electrode and the reference oscillator ramps an on-chip 2.0 pF
cap_mim_m3_1. Both take 5 uA from one bias and compare against one
threshold pair at 0.46 VDD and 0.68 VDD, so swing, current and supply cancel
in the ratio to first order. A SystemVerilog reciprocal counter
(rtl/tcr_counter.sv) counts a 100 MHz clock over 128 periods of each
oscillator into two 14-bit words, and the reading is
C_s = (count_s / count_r) x 2.0 pF.

## 1 Block diagram

The channel below is one SPICE netlist (circuits/tcr_channel.sp) of six
hand-written leaf blocks, decoupling (tcr_decap) included. The matched core
(tcr_core) is drawn by layout/tcr_core.py, and every bench simulates its
extracted netlist, except the offset deck of signoff/schematic.toml, which
judges the offset on the schematic as the specification asks. There the
core carries the estimated wire load of its capacitor plates
(circuits/tcr_core_wires.sp).

```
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
   tcr_counter      <--------------+     en, tsel, tstep --> channel
```

## 2 Results

The macro was judged with its matched core drawn and extracted (every
other block on its schematic) by the CI run (.ci/run, make test) on a
clean clone of commit 7d6451a on 2026-12-21, which took 37 min on 8 cores
and 159.2 core-minutes of analysis time (doc/cost.rst). In that run
signoff/core.toml (the drawn core alone, DRC and LVS clean, core_step
within 1.6% at every corner) and signoff/faults.toml (the three planted
circuit and counter faults, each caught) ended SIGNOFF PASS, and
signoff/tinycapratio.toml and signoff/crossings.toml ended SIGNOFF OPEN,
so the channel is not signed off. Its `make cost` step then stopped on a bench name that two configurations
share, which commit cc59b11 mends, so the cost was read again from the same
run folders. The table below gives the figures of that run, and
doc/datasheet.rst gives them with the model's terms and the typical curves.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| 2.6 pF reading error from the counter's words (%) | -5 to 5 at tt, -20 to 20 | -1.49 | -12.36 | +11.04 | met |
| Readings over periods 3 to 10 and 11 to 18 (fF) | <= 0.5 | 0.03 | 0.09 | 0.09 | met |
| Start-up after a 5 us ramp (us) | <= 5 | 1.54 | 1.43 | 1.52 | met |
| Least saturation margin (mV) | >= 50 |  | 63.2 |  | met |
| Uncorrected 0.2 pF test step (%) | -6 to 6 | -4.02 | -5.58 | -4.61 | met |
| 100 fF step scaled by the test step (%) | -3 to 3 | -0.98 | -11.59 | +11.30 | open, out of reach |
| Same, MIM corner factor divided out (%) | -3 to 3 | -0.98 | +0.51 | -2.87 | met |
| Supply excursion over 1.62, 1.8 and 1.98 V, 2.0 pF (fF) | <= 10 | 0.87 | 1.14 | 0.77 | met |
| Supply excursion over 1.62, 1.8 and 1.98 V, 3.2 pF (fF) | <= 10 | 7.24 | 8.88 | 2.27 | met |
| Ripple shift, coherent, worst phase (fF) | <= 3 (stretch 1) | 0.26 | 0.75 | 1.35 | met, stretch missed at ff_hot |
| Supply current (uA) | <= 150 | 108.7 | | | met |
| Offset, equal 2.0 pF, mean and 3 sigma of 20 seeds, schematic (%) | -2.5 to 2.5 | -1.27 to +1.14 | | | met |
| Resolution at 2.0 pF, 128 periods, model (fF rms) | <= 1 (stretch 0.5) | 0.77 | 0.75 | 0.86 | met, stretch missed |
| Model period against the channel (%) | -2 to 2 | -0.06 | -0.91 | +1.00 | met |
| Counter testbench, failed checks | 0 | 0 | | | met |
| Outputs unknown after reset | 0 | 0 | | | met |
| Routed counter, violations | 0 | 0 | | | met |
| Counter setup and hold slack, 5% derate (ns) | >= 0 | 0.619 and 0.159 | | | met |

The offset row comes from signoff/schematic.toml, in a `signoff run` on a
clean clone of commit d9e49a3, with every block on its schematic and the
core's plates carrying their estimated wire load (mean -0.06%, sigma
0.40%). The channel's own configuration also runs the offset deck on the
extracted core, which read -1.98 to +1.35% in the CI run above.

The crossing configuration holds the supply and headroom rows at the
crossings of process, temperature and passives that leave them the least
margin (doc/crossings.rst). Its figures from the same run are given in the
table below.

| Row | Limit | ss, 1.62 V, 0 C, passives low | ss, 1.62 V, 70 C, passives high | ss, 1.62 V, 70 C, passives low | ff, 1.62 V, 70 C | Status |
|---|---|---|---|---|---|---|
| Supply excursion, 2.0 pF (fF) | <= 10 | 4.40 | 1.35 | 4.21 | | met |
| Supply excursion, 3.2 pF (fF) | <= 10 | 20.02 | 8.30 | 18.88 | | open |
| Least saturation margin (mV) | >= 50 | | 57.5 | | 59.4 | met |

The open items are listed with their reasons in signoff/pending. The scaled
step misses at the cap corners, because every on-chip step follows either
the MIM's cap corner or the process corner while the electrode does not
(three recorded attempts, doc/failures.rst item 10). The project row with
the MIM corner factor divided out holds. The 3.2 pF supply row is missed
at slow silicon with the passives low, where the comparator's
threshold-following supply compensation follows least and the reading's
sensitivity to the loop's common capacitance is largest. The repair is a
loop delay that scales as VDD / I_bias. signoff 1.6c stops its spec check
at the locked step row, whose out_of_reach entries are sentences where
signoff reads the paths of records, so no row after it is judged by
signoff itself. That item is a tool row in signoff/pending, and
tinycapratio/table_check.py, run by make signoff, fails on any row that
signoff's own table shows missed and that is neither a stretch row nor
pending. The thin margins are 0.42% on the gain row and 1.12 fF on the
3.2 pF supply row at ss_cold, and 0.13% on the MIM-corrected step at
ff_hot. The CPU budget of 100 core-minutes and the function deck's 60 s
are missed as measured on this machine (doc/cost.rst). The eight-column
array is not built.

## 3 Use

The project needs ngspice, Icarus Verilog with its libvvp library (which
ngspice's d_cosim loads), KLayout's Python module, Magic and Netgen,
OpenROAD-flow-scripts under $FLOW_HOME for the counter, the SKY130 kit
under $PDK_ROOT, Python 3 with numpy and pytest, and the sign-off command
`signoff`, which is installed on the design machines and is the project's
sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), and SIGNOFF FAIL means that something failed that is
not.

The make targets are listed in the table below.

| Target | What it does |
|---|---|
| make layout | draws tcr_core into build/gds/tcr_core.gds and doc/tcr_core_layout.png, with the gate positions of the matched fingers in build/gds/tcr_core_positions.json |
| make sim | channel and counter reading a 2.6 pF electrode at tt; prints both words, the reading error, both periods and the settling shift |
| make cosim | compiles the counter in its bench wrapper (bench/counter_cosim.sv) with Icarus into build/cosim, one file for each period count that a deck runs |
| make bench BENCH=gain CORNER=ss_cold | one bench at one corner |
| make counter | the counter's self-checking testbench in Icarus (bench/counter), printing its failed checks |
| make reset | the counter's reset test in Icarus, printing the output bits left unknown after reset |
| make counter-fault | plants tests/faults/counter_window_short.patch in a copy and shows the counter row catching it (review/counter_fault.toml) |
| make schematic | writes the core's schematic view, circuits/tcr_core.sp with the plate loads of circuits/tcr_core_wires.sp, into build/schematic/tcr_core.sp |
| make wires | extracts the drawn core and fails where an estimated plate load of circuits/tcr_core_wires.sp is more than 2 fF from it |
| make test | regenerates the test cases, runs pytest and make wires, then `signoff run` on each configuration in signoff/ and the table check of the channel's rows, then make cost |
| make cost | the CPU time of every deck of the last sign-off runs, read from their run logs |
| make bench BENCH=model CORNER=tt | the block runs, the model filled from them and its check against a 2.0 pF channel run at one corner |
| make records | from the last sign-off run: linearity from 2.0 to 3.2 pF, resolution against periods, the readings at 1.62, 1.8 and 1.98 V, and the supply and ripple shifts that the model predicts beside the transistor figures, in build/records/records.md |
| make plots | the same, and the datasheet's curves in doc/ (needs matplotlib) |
| make review | the design review runs at tt: coupling, pulling, lock, mode change, taps, timestep and beat |
| make crossings | every block bench and the supply deck of review/crossings.toml at tt and at each of the seven crossing corners, collected in build/crossings/table.md (doc/crossings.rst) |
| make flow | the counter through the stock OpenROAD flow on sky130hd into build/flow, its violations and its slow and fast corner slacks, and doc/tcr_counter_layout.png |
| make step-options | the test step designs, the capacitor survey and the MIM corner factor at tt, ss_cold and ff_hot |
| make conversion | one full 128-period conversion of the channel and counter at tt (review/review.toml, about 20 minutes); prints both words, the reading and the CPU time |
| make gradient | the 2.0 pF reading's shift for a threshold gradient of 1 uV/um along x and along y across the matched source and sink fingers at their drawn positions, at tt (review/review.toml), beside the arrangement before the fingers were split |

CI runs `.ci/run`, which installs pytest and numpy and calls `make test`.
doc/cost.rst gives the CPU time of every deck.

## 4 Documents

doc/design_review.rst holds the design review table and the results of the
review runs, doc/failures.rst the design failures met on the way, each
with its cause and fix, doc/crossings.rst the block benches and the supply
deck at the crossing corners and the crossing rows that CI runs, doc/cost.rst the CPU time of each deck, and doc/flow.rst
the counter's place and route and its timing. doc/tcr_core_layout.png shows
the drawn core and doc/tcr_counter_layout.png the routed counter.
