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

The channel below is one SPICE netlist (circuits/tcr_channel.sp) of five
hand-written leaf blocks.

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

RESULTS

## 3 Use

The project needs ngspice, the SKY130 kit under $PDK_ROOT, Python 3 with
pytest, and the sign-off command `signoff`, which is installed on the design
machines and is the project's sign-off. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (signoff/pending), and SIGNOFF FAIL means
that something failed that is not.

The make targets are listed in the table below.

| Target | What it does |
|---|---|
| make sim | channel reading a 2.6 pF electrode at tt; prints both periods, the ratio and the reading in fF |
| make bench BENCH=gain CORNER=ss_cold | one bench at one corner |
| make test | regenerates the test cases, runs pytest, then `signoff run` on each configuration in signoff/ |
| make review | the design review runs (coupling, pulling, mode change) at tt |

CI runs `.ci/run`, which installs pytest and calls `make test`.
