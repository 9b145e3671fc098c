# ----------------------------------------------------------------------------
# beat.py  period wobble of both oscillators after a mode change
# ----------------------------------------------------------------------------
"""Reads the step run that the gain deck writes and prints, for the
periods after the two discarded, the peak-to-peak spread of each
oscillator's single periods and of their ratio period by period. With the
test MIM and step against the reference the two periods differ by about
11%, so their relative phase turns once in about nine periods, and any
coupling between the two plates shows as a wobble with that beat."""

import os
import sys

from tinycapratio.ratio import read_waveform, rising_edges


def spread(values):
    return max(values) - min(values)


def main(folder, waveform="step.txt"):
    time, sensor, reference = read_waveform(os.path.join(folder, waveform))
    high = max(max(sensor), max(reference))
    trains = [rising_edges(time, train, high / 2)[2:] for train in (sensor, reference)]
    periods = [[later - earlier for earlier, later in zip(train, train[1:])] for train in trains]
    count = min(len(period) for period in periods)
    if count < 6:
        raise SystemExit(f"beat: only {count} periods after the two discarded")
    ratios = [s / r for s, r in zip(periods[0][:count], periods[1][:count])]
    print(f"periods = {count}")
    print(f"period_s_pp_ns = {spread(periods[0][:count]) * 1e9:.3f}")
    print(f"period_r_pp_ns = {spread(periods[1][:count]) * 1e9:.3f}")
    print(f"ratio_pp_pct = {spread(ratios) / min(ratios) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), *sys.argv[1:]))
