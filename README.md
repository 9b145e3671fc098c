# tinycapratio

tinycapratio is a capacitance-to-ratio readout macro for a label-free DNA
hybridization array. It reads one grounded interdigitated electrode of 2.0 to
3.2 pF as the period ratio of two relaxation oscillators on SKY130 1.8 V
devices, and aims to resolve 1 fF rms at 2.0 pF. The sensor oscillator ramps
the electrode and the reference oscillator ramps an on-chip 2.0 pF
cap_mim_m3_1. Both take 5 uA from one bias and compare against one
threshold pair at 0.46 VDD and 0.68 VDD, so swing, current and supply cancel
in the ratio to first order. The reading is C_s = (T_s / T_r) x 2.0 pF.

## 1 Block diagram

The channel below is one SPICE netlist (circuits/tcr_channel.sp) of six
hand-written leaf blocks, decoupling (tcr_decap) included. The matched core
(tcr_core) is drawn by layout/tcr_core.py, and every bench simulates its
extracted netlist.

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
   counter (later)  <--------------+           en --> both latches
```

## 2 Results

The channel was signed off on its schematic netlists (no layout is drawn
yet) by the `signoff run signoff/tinycapratio.toml` of `make test` in a clean
clone on 2026-12-20, which ended SIGNOFF OPEN, and the table below gives its
figures. Rows marked open are listed with their reasons in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| 2.6 pF reading error, tt (%) | -5 to 5 | -1.20 | | | met |
| 2.6 pF reading error, every corner (%) | -20 to 20 | -1.20 | -12.69 | +12.67 | met |
| Start-up after a 5 us ramp (us) | <= 5 | 1.62 | 1.31 | 1.64 | met |
| Least saturation margin (mV) | >= 50 | | 57.3 | | met |
| Offset, equal 2.0 pF, mean and 3 sigma of 20 seeds (%) | -2.5 to 2.5 | -1.10 to +0.98 | | | met |
| Uncorrected 0.2 pF test step (%) | -6 to 6 | -4.12 | -5.52 | -3.61 | met |
| 100 fF step scaled by the test step (%) | -3 to 3 | -1.32 | -11.82 | +13.45 | open, MIM corner |
| Supply shift, 2.0 pF (fF) | <= 10 | 0.35 | 2.28 | 2.75 | met |
| Supply shift, 3.2 pF (fF) | <= 10 | 12.12 | 10.24 | 14.49 | open |
| Ripple shift, 20 mV pp at 23 MHz (fF) | <= 3 | 0.07 | 0.16 | 0.51 | met |
| Supply current (uA) | <= 150 | 98.8 | | | met |
| Resolution, model (fF) | <= 1 | | | | open, model not built |
| Model against transistors (%) | -2 to 2 | | | | open, model not built |
| Counter, reset and flow rows | | | | | open, counter not built |

The step row misses at the cap corners because the on-chip step is a MIM,
whose absolute value moves by about +13% and -12% with the kit's cap
corner, while the electrode does not. The supply row at 3.2 pF misses
because the comparator delay still moves 13 to 15% over the supply range,
against a 5% budget, and the comparator's V_L taps sag by an amount that
depends on the period. Both are findings of doc/design_review.rst.

## 3 Use

The project needs ngspice, KLayout's Python module, Magic and Netgen, the
SKY130 kit under $PDK_ROOT, Python 3 with pytest, and the sign-off command
`signoff`, which is installed on the design machines and is the project's
sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), and SIGNOFF FAIL means that something failed that is
not.

The make targets are listed in the table below.

| Target | What it does |
|---|---|
| make layout | draws tcr_core into build/gds/tcr_core.gds and doc/tcr_core_layout.png |
| make sim | channel reading a 2.6 pF electrode at tt; prints both periods, the ratio and the reading in fF |
| make bench BENCH=gain CORNER=ss_cold | one bench at one corner |
| make test | regenerates the test cases, runs pytest, then `signoff run` on each configuration in signoff/ |
| make review | the design review runs (coupling, pulling, mode change, taps) at tt |
| make crossings | the block benches of review/crossings.toml at tt and at each crossing corner, collected in build/crossings/table.md |
| make step-options | the test step designs, the capacitor survey and the MIM corner factor at tt, ss_cold and ff_hot |

CI runs `.ci/run`, which installs pytest and calls `make test`.
doc/cost.rst gives the CPU time of every deck.

## 4 Documents

doc/design_review.rst holds the design review table and the results of the
review runs, doc/failures.rst the design failures met on the way, each
with its cause and fix, doc/crossings.rst the block benches at the
crossing corners, and doc/cost.rst the CPU time of each deck.
doc/tcr_core_layout.png shows the drawn core.
