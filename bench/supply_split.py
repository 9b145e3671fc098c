#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_split.py  common capacitance of the loop at both supply ends
# ----------------------------------------------------------------------------
"""Splits a supply run into the capacitance common to both nodes.

The sensor period at 2.0 and 3.2 pF fits T = k (C + X) at each supply
end, so X is the electrode node's C_p + C_d and T_r / k - 2.0 pF is the
reference node's. Both are read over the supply bench's own window (two
periods after two discarded). The reading shift is signed, high supply
minus low. A supply_mid run folder, where given, adds the 1.8 V column.

    python3 bench/supply_split.py SUPPLY_FOLDER [SUPPLY_MID_FOLDER]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tinycapratio.ratio import measure, reading_pf  # noqa: E402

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
    folder = Path(argv[1])
    low, high = split(folder, "low"), split(folder, "high")
    middle = split(Path(argv[2]), "mid") if len(argv) > 2 else None
    for key in low:
        line = f"{key:16s} 1.62 V {low[key]:10.2f}"
        if middle:
            line += f"   1.8 V {middle[key]:10.2f}"
        line += f"   1.98 V {high[key]:10.2f}   shift {high[key] - low[key]:+8.2f}"
        print(line)


if __name__ == "__main__":
    main(sys.argv)
