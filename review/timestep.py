# ----------------------------------------------------------------------------
# timestep.py  edge error and CPU time of each timestep run
# ----------------------------------------------------------------------------
"""Reads the runs of review/timestep.sp in the order that the deck makes
them, and prints, for each, its analysis time from run.log, its time
points, and the largest difference of any rising edge of osc_s or osc_r
from the reference run's."""

import os
import sys

from tinycapratio.cost import LINE, PREFIX
from tinycapratio.ratio import read_waveform, rising_edges

RUNS = ["reference", "signoff", "step_2ns", "reltol", "chgtol", "bypass", "gear"]


def analysis_times(log_path):
    times = []
    with open(log_path) as handle:
        for line in handle:
            if line.startswith(PREFIX):
                match = LINE.match(line.rstrip("\n"))
                if not match:
                    raise SystemExit(f"timestep: cannot read {line.strip()!r}")
                times.append(float(match.group(1)))
    if len(times) != len(RUNS):
        raise SystemExit(f"timestep: {len(times)} analysis times in {log_path}, {len(RUNS)} expected")
    return times


def edges(path):
    time, sensor, reference = read_waveform(path)
    high = max(max(sensor), max(reference))
    return [rising_edges(time, sensor, high / 2), rising_edges(time, reference, high / 2)], len(time)


def main(folder):
    times = analysis_times(os.path.join(folder, "run.log"))
    base, _ = edges(os.path.join(folder, "reference.txt"))
    for run, seconds in zip(RUNS, times):
        trains, points = edges(os.path.join(folder, f"{run}.txt"))
        if [len(train) for train in trains] != [len(train) for train in base]:
            raise SystemExit(f"timestep: {run} has {[len(t) for t in trains]} edges, the reference {[len(t) for t in base]}")
        error = max(abs(a - b) for train, ref in zip(trains, base) for a, b in zip(train, ref))
        print(f"{run}_seconds = {seconds:.1f}")
        print(f"{run}_points = {points}")
        print(f"{run}_edge_error_ns = {error * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
