#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  period difference and phase of both oscillators
# ----------------------------------------------------------------------------
"""Print T_s - T_r and the phase of osc_s against osc_r, period by period.

Each file is a wrdata file of the lock deck (time, osc_s, osc_r). The phase
of a sensor edge is its delay after the last reference edge, as a fraction
of that reference period. A free pair at 2.001 pF shows a steady negative
difference (the channel's own offset, about -2 fF, less the 1 fF step) and
a phase that moves by that much each period. A locked pair shows no
difference and a fixed phase.
"""

import argparse
import bisect
import os
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tinycapratio.ratio import REFERENCE_PF, WaveformError, read_waveform, rising_edges  # noqa: E402

# The first interval of each train starts at en, and the next settles.
DISCARD = 2


def report(path, name):
    time, sensor, reference = read_waveform(path)
    sensor_edges = rising_edges(time, sensor, max(sensor) / 2)
    reference_edges = rising_edges(time, reference, max(reference) / 2)
    count = min(len(sensor_edges), len(reference_edges)) - 1
    if count < DISCARD + 4:
        raise WaveformError(f"{path}: only {count} periods")

    print(f"{name}: period  T_s (ns)  T_r (ns)  T_s - T_r (ns)  phase")
    differences, phases, reference_periods = [], [], []
    for index in range(1, count):
        sensor_period = sensor_edges[index + 1] - sensor_edges[index]
        reference_period = reference_edges[index + 1] - reference_edges[index]
        edge = sensor_edges[index + 1]
        last = bisect.bisect_right(reference_edges, edge) - 1
        if 0 <= last < len(reference_edges) - 1:
            span = reference_edges[last + 1] - reference_edges[last]
        else:
            span = reference_period
        phase = (edge - reference_edges[last]) / span
        print(f"{name}: {index + 1:6d}  {sensor_period * 1e9:8.3f}  {reference_period * 1e9:8.3f}"
              f"  {(sensor_period - reference_period) * 1e9:14.3f}  {phase:5.3f}")
        if index >= DISCARD:
            differences.append(sensor_period - reference_period)
            phases.append(phase)
            reference_periods.append(reference_period)

    difference = statistics.mean(differences)
    reading = (1 + difference / statistics.mean(reference_periods)) * REFERENCE_PF * 1000
    print(f"{name}_difference_ns = {difference * 1e9:.4f}")
    print(f"{name}_phase = {statistics.mean(phases):.4f}")
    print(f"{name}_phase_moved = {phases[-1] - phases[0]:.4f}")
    print(f"{name}_reading_ff = {reading:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="NAME=FILE pairs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the waveform files")
    arguments = parser.parse_args()
    try:
        for item in arguments.files:
            name, _, path = item.partition("=")
            report(os.path.join(arguments.dir, path), name)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
