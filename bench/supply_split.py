#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_split.py  common capacitance of the loop at three supplies
# ----------------------------------------------------------------------------
"""Splits a supply run into the capacitance common to both nodes.

The sensor period at 2.0 and 3.2 pF fits T = k (C + X) at each supply, so
X is the electrode node's C_p + C_d and T_r / k - 2.0 pF is the reference
node's. Both are read over the supply bench's own window (two periods
after two discarded), at 1.62, 1.8 and 1.98 V. The shift is signed, high
supply minus low, and the excursion is the largest value less the
smallest of the three.

    python3 bench/supply_split.py SUPPLY_FOLDER
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tinycapratio.ratio import WaveformError, measure, reading_pf  # noqa: E402

PERIODS = 2
LOW_PF  = 2.0
HIGH_PF = 3.2


def split(folder, end):
    small = measure(str(folder / f"{end}_2p0.txt"), PERIODS)
    large = measure(str(folder / f"{end}_3p2.txt"), PERIODS)
    slope = (large["period_s"] - small["period_s"]) / ((HIGH_PF - LOW_PF) * 1e-12)
    electrode = small["period_s"] / slope - LOW_PF * 1e-12
    reference = (small["period_r"] + large["period_r"]) / 2 / slope - LOW_PF * 1e-12
    return {"electrode_ff": electrode * 1e15,
            "reference_ff": reference * 1e15,
            "reading_2p0_ff": reading_pf(small["ratio"]) * 1e3,
            "reading_3p2_ff": reading_pf(large["ratio"]) * 1e3}


def main(argv):
    if len(argv) != 2:
        print("usage: supply_split.py SUPPLY_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        columns = [(label, split(folder, end)) for label, end in (("1.62 V", "low"), ("1.8 V", "mid"), ("1.98 V", "high"))]
    except WaveformError as error:
        print(f"supply_split: error: {error}", file=sys.stderr)
        return 2
    for key in columns[0][1]:
        values = [result[key] for _, result in columns]
        cells = "   ".join(f"{label} {value:10.2f}" for (label, _), value in zip(columns, values))
        print(f"{key:16s} {cells}   shift {values[-1] - values[0]:+8.2f}   excursion {max(values) - min(values):8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
