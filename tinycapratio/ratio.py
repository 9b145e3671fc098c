# ----------------------------------------------------------------------------
# ratio.py  period ratio extraction from oscillator waveforms
# ----------------------------------------------------------------------------
"""Period ratio extraction from the oscillator outputs that a deck writes.

A deck writes osc_s and osc_r with ``set wr_singlescale`` and ``set wr_vecnames``
(``wrdata FILE v(osc_s) v(osc_r)``), so the file holds one header line and then
rows of time, osc_s and osc_r. Lines that start with '#' are comments. Rising crossings of half the output swing are the
edges. The reading is C_s = (T_s / T_r) x C_ref, with C_ref = 2.0 pF drawn.

An edge train is refused unless it is regular where it is read. Every
period of the window, and every discarded period but the first, must lie
within TOLERANCE of the median period of the window. The interval from the
last edge used to the next edge, or to the end of the file where no edge
follows, must not exceed that median by more than TOLERANCE either, so an
oscillator that stops is caught even where the window still fits. The
first period after start-up or a mode change is exempt, because its node
starts from rest or from the hold level. Ripple and settling move periods by about 1%, while a
spurious or missing edge moves one by 50% or more.
"""

import argparse
import math
import os
import statistics
import sys

REFERENCE_PF = 2.0
STEP_PF = 0.2
DISCARD = 2
TOLERANCE = 0.25


class WaveformError(Exception):
    """A waveform file that cannot give a trustworthy ratio."""


# ----------------------------------------------------------------------------
# Reading waveforms
# ----------------------------------------------------------------------------

def read_waveform(path):
    """Return (time, osc_s, osc_r) lists from an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise WaveformError(f"{path}: empty file")

    header = [name.lower() for name in rows[0][1]]
    if len(header) != 3 or header[0] != "time" or "osc_s" not in header[1] or "osc_r" not in header[2]:
        raise WaveformError(f"{path}: header must be 'time v(osc_s) v(osc_r)', found {' '.join(rows[0][1])!r}")

    time, sensor, reference = [], [], []
    for number, row in rows[1:]:
        if len(row) != 3:
            raise WaveformError(f"{path}:{number}: expected 3 columns, found {len(row)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if time and values[0] <= time[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        sensor.append(values[1])
        reference.append(values[2])

    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return time, sensor, reference


def rising_edges(time, voltage, threshold):
    """Times at which voltage rises through threshold, linearly interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = voltage[index - 1], voltage[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


# ----------------------------------------------------------------------------
# Periods and ratio
# ----------------------------------------------------------------------------

def _ns(seconds):
    return f"{seconds * 1e9:.1f} ns"


def _us(seconds):
    return f"{seconds * 1e6:.3f} us"


def check_running(edges, start, end, name):
    """Fail if the train stops: no edge within the limit before the file's end."""
    periods = [later - earlier for earlier, later in zip(edges[start:], edges[start + 1:])]
    if end is None or not periods:
        return
    median = statistics.median(periods)
    if end - edges[-1] > (1 + TOLERANCE) * median:
        raise WaveformError(f"{name}: oscillator stops, no rising edge from {_us(edges[-1])} to the end of "
                            f"the file at {_us(end)}, where one was due every {_ns(median)}")


def check_regular(edges, first, window, last, end, name):
    """Fail unless edges[first:last + 1] are regular about the median of edges[window:last + 1]."""
    median = statistics.median(later - earlier for earlier, later in zip(edges[window:last], edges[window + 1:last + 1]))
    for index in range(first + 1, last + 1):
        period = edges[index] - edges[index - 1]
        if abs(period - median) > TOLERANCE * median:
            kind = "short, as from a spurious edge" if period < median else "long, as from a missing edge"
            raise WaveformError(f"{name}: irregular edge train, the period ending at {_us(edges[index])} is "
                                f"{_ns(period)} against a median of {_ns(median)} ({kind})")
    if last + 1 < len(edges):
        if edges[last + 1] - edges[last] > (1 + TOLERANCE) * median:
            raise WaveformError(f"{name}: irregular edge train, the period after the window ends at "
                                f"{_us(edges[last + 1])} and is {_ns(edges[last + 1] - edges[last])} against a "
                                f"median of {_ns(median)} (long, as from a missing edge)")
    else:
        check_running(edges, window, end, name)


def mean_period(edges, periods, discard=DISCARD, name="oscillator", end=None):
    """Mean period over a whole number of periods after the discarded ones.

    end, where given, is the time at which the file ends, so that an
    oscillator that stops can be told from a run that is short."""
    if periods < 1:
        raise WaveformError("at least one period is needed")
    needed = discard + periods + 1
    first = max(discard - 1, 0)
    if len(edges) < needed:
        check_running(edges, first, end, name)
        raise WaveformError(f"{name}: {len(edges)} rising edges, {needed} needed for {periods} periods after {discard} discarded")
    check_regular(edges, first, discard, needed - 1, end, name)
    return (edges[discard + periods] - edges[discard]) / periods


def measure(path, periods=None, discard=DISCARD, after=0.0):
    """Mean periods of both oscillators and their ratio for one waveform file.

    Edges before 'after' (seconds) are dropped, and then the first
    'discard' periods of each oscillator, as after a mode change."""
    time, sensor, reference = read_waveform(path)
    swing = max(max(sensor), max(reference)) - min(min(sensor), min(reference))
    if swing <= 0:
        raise WaveformError(f"{path}: outputs never move")
    threshold = min(min(sensor), min(reference)) + swing / 2

    sensor_edges = [edge for edge in rising_edges(time, sensor, threshold) if edge >= after]
    reference_edges = [edge for edge in rising_edges(time, reference, threshold) if edge >= after]
    if periods is None:
        periods = min(len(sensor_edges), len(reference_edges)) - discard - 1
        if periods < 1:
            check_running(sensor_edges, max(discard - 1, 0), time[-1], f"{path}: osc_s")
            check_running(reference_edges, max(discard - 1, 0), time[-1], f"{path}: osc_r")
            raise WaveformError(f"{path}: too few edges ({len(sensor_edges)} sensor, {len(reference_edges)} reference)")

    period_s = mean_period(sensor_edges, periods, discard, f"{path}: osc_s", time[-1])
    period_r = mean_period(reference_edges, periods, discard, f"{path}: osc_r", time[-1])
    return {"period_s": period_s, "period_r": period_r, "ratio": period_s / period_r, "periods": periods}


def reading_pf(ratio):
    return ratio * REFERENCE_PF


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def figures_reading(path, expected_pf, periods, after=0.0):
    result = measure(path, periods, after=after)
    reading = reading_pf(result["ratio"])
    figures = {
        "period_s_ns": result["period_s"] * 1e9,
        "period_r_ns": result["period_r"] * 1e9,
        "ratio": result["ratio"],
        "reading_ff": reading * 1e3,
    }
    if expected_pf is not None:
        figures["reading_error_pct"] = (reading / expected_pf - 1) * 100
    return figures


def figures_offset(path, periods):
    result = measure(path, periods)
    return {"ratio": result["ratio"], "ratio_error_pct": (result["ratio"] - 1) * 100}


def figures_gain(test, test_step, periods):
    """Test step against the drawn reference: (R_step - R_test) against 0.1."""
    step = measure(test_step, periods)["ratio"] - measure(test, periods)["ratio"]
    return {"step_ratio": step, "step_error_pct": (step / (STEP_PF / REFERENCE_PF) - 1) * 100}


def figures_step(base, raised, test, test_step, raised_ff, periods):
    """Electrode step in units of the on-chip test step, against its drawn size."""
    electrode = measure(raised, periods)["ratio"] - measure(base, periods)["ratio"]
    step = measure(test_step, periods)["ratio"] - measure(test, periods)["ratio"]
    if step <= 0:
        raise WaveformError("the test step does not lengthen the period")
    scaled_ff = electrode / step * STEP_PF * 1e3
    return {"scaled_ff": scaled_ff, "scaled_error_pct": (scaled_ff / raised_ff - 1) * 100}


def figures_shift(low, high, name, periods, low_periods=None):
    """Reading shift in fF between two runs, as a magnitude.

    low_periods, where given, is the window of the first run, so that a
    steady run can be shorter than the one it is compared with."""
    low_window = periods if low_periods is None else low_periods
    shift = reading_pf(measure(high, periods)["ratio"]) - reading_pf(measure(low, low_window)["ratio"])
    return {name: abs(shift) * 1e3}


def figures_steps(paths, step_ff, periods):
    """Readings of an electrode stepped in equal steps, and each step read."""
    readings = [reading_pf(measure(path, periods)["ratio"]) * 1e3 for path in paths]
    if len(readings) < 2:
        raise WaveformError("at least two steps are needed")
    steps = [after - before for before, after in zip(readings, readings[1:])]
    figures = {f"reading_{index}_ff": value for index, value in enumerate(readings)}
    figures.update({"min_step_ff": min(steps), "max_step_ff": max(steps),
                    "worst_step_error_ff": max(abs(step - step_ff) for step in steps)})
    return figures


def figures_change(first, steady, after, periods):
    """First reading after a mode change against a steady reading."""
    first_ff = reading_pf(measure(first, periods, after=after)["ratio"]) * 1e3
    steady_ff = reading_pf(measure(steady, periods)["ratio"]) * 1e3
    return {"first_ff": first_ff, "steady_ff": steady_ff, "first_minus_steady_ff": first_ff - steady_ff}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _path(folder, name):
    return name if os.path.isabs(name) else os.path.join(folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tinycapratio.ratio", description="Period ratio figures from oscillator waveforms.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the waveform files")
    parser.add_argument("--periods", type=int, help="whole periods after the two discarded (default: all)")
    commands = parser.add_subparsers(dest="command", required=True)

    reading = commands.add_parser("reading")
    reading.add_argument("file")
    reading.add_argument("--expected-pf", type=float)
    reading.add_argument("--after", type=float, default=0.0, help="drop edges before this time (s)")

    offset = commands.add_parser("offset")
    offset.add_argument("file")

    gain = commands.add_parser("gain")
    gain.add_argument("test")
    gain.add_argument("test_step")

    step = commands.add_parser("step")
    step.add_argument("base")
    step.add_argument("raised")
    step.add_argument("test")
    step.add_argument("test_step")
    step.add_argument("--raised-ff", type=float, default=100.0)

    shift = commands.add_parser("shift")
    shift.add_argument("--pair", nargs=3, action="append", required=True, metavar=("NAME", "LOW", "HIGH"))
    shift.add_argument("--low-periods", type=int, help="window of the LOW run (default: --periods)")

    steps = commands.add_parser("steps")
    steps.add_argument("files", nargs="+")
    steps.add_argument("--step-ff", type=float, required=True)

    change = commands.add_parser("change")
    change.add_argument("first")
    change.add_argument("steady")
    change.add_argument("--after", type=float, required=True, help="time of the mode change (s)")

    options = parser.parse_args(argv)
    path = lambda name: _path(options.dir, name)

    try:
        if options.command == "reading":
            figures = figures_reading(path(options.file), options.expected_pf, options.periods, options.after)
        elif options.command == "offset":
            figures = figures_offset(path(options.file), options.periods)
        elif options.command == "gain":
            figures = figures_gain(path(options.test), path(options.test_step), options.periods)
        elif options.command == "step":
            figures = figures_step(path(options.base), path(options.raised), path(options.test),
                                   path(options.test_step), options.raised_ff, options.periods)
        elif options.command == "steps":
            figures = figures_steps([path(name) for name in options.files], options.step_ff, options.periods)
        elif options.command == "change":
            figures = figures_change(path(options.first), path(options.steady), options.after, options.periods)
        else:
            figures = {}
            for name, low, high in options.pair:
                figures.update(figures_shift(path(low), path(high), name, options.periods, options.low_periods))
    except WaveformError as error:
        print(f"ratio: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
