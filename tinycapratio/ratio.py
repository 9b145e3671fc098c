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

A window of a given number of periods must also be followed by one more
rising edge of each oscillator, so a run keeps at least one period of slack
after the last edge that it reads. A run that stops too early fails rather
than reading a shorter window. With no number given, the window takes every
edge of the shorter train, which must then run to the end of the file.

A run that changes mode part way is read in spans. A span is written
FILE@FROM or FILE@FROM:TO, each time in seconds or the name of a change time
that the deck wrote. Edges before FROM are dropped, then the two discarded
periods, and the span ends at TO as if the file ended there.
"""

import argparse
import math
import os
import statistics
import sys
from dataclasses import dataclass

REFERENCE_PF     = 2.0
STEP_PF          = 0.2
DISCARD          = 2
TOLERANCE        = 0.25
RIPPLE_HZ        = 23e6
COHERENCE        = 2e-4
SAME_BIAS        = 5e-3
MIM_FACTOR_RANGE = (0.5, 2.0)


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


def check_running(edges, start, end, name, until="the end of the file"):
    """Fail if the train stops: no edge within the limit before the file's end."""
    periods = [later - earlier for earlier, later in zip(edges[start:], edges[start + 1:])]
    if end is None or not periods:
        return
    median = statistics.median(periods)
    if end - edges[-1] > (1 + TOLERANCE) * median:
        raise WaveformError(f"{name}: oscillator stops, no rising edge from {_us(edges[-1])} to {until} "
                            f"at {_us(end)}, where one was due every {_ns(median)}")


def check_regular(edges, first, window, last, end, name, until="the end of the file"):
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
        check_running(edges, window, end, name, until)


def mean_period(edges, periods, discard=DISCARD, name="oscillator", end=None, until="the end of the file"):
    """Mean period over a whole number of periods after the discarded ones.

    end, where given, is the time at which the file ends, so that an
    oscillator that stops can be told from a run that is short."""
    if periods < 1:
        raise WaveformError("at least one period is needed")
    needed = discard + periods + 1
    first = min(discard, 1)
    if len(edges) < needed:
        check_running(edges, first, end, name, until)
        raise WaveformError(f"{name}: {len(edges)} rising edges, {needed} needed for {periods} periods after {discard} discarded")
    check_regular(edges, first, discard, needed - 1, end, name, until)
    return (edges[discard + periods] - edges[discard]) / periods


def check_slack(edges, last, end, name, until):
    """Fail unless a rising edge follows the window's last one."""
    if last + 1 >= len(edges):
        raise WaveformError(f"{name}: no rising edge after the window's last one at {_us(edges[last])} and before "
                            f"{until} at {_us(end)}, so the run keeps less than one period of slack")


def measure(path, periods=None, discard=DISCARD, after=0.0, before=None):
    """Mean periods of both oscillators and their ratio for one waveform file.

    Edges before 'after' (seconds) are dropped, and then the first
    'discard' periods of each oscillator, as after a mode change. Where
    'before' is given, the file is read as if it ended there."""
    time, sensor, reference = read_waveform(path)
    swing = max(max(sensor), max(reference)) - min(min(sensor), min(reference))
    if swing <= 0:
        raise WaveformError(f"{path}: outputs never move")
    threshold = min(min(sensor), min(reference)) + swing / 2

    end, until = time[-1], "the end of the file"
    if before is not None:
        if not after < before <= time[-1]:
            raise WaveformError(f"{path}: span from {_us(after)} to {_us(before)} does not lie within the file, "
                                f"which ends at {_us(time[-1])}")
        end, until = before, "the end of the span"

    sensor_edges = [edge for edge in rising_edges(time, sensor, threshold) if after <= edge < end]
    reference_edges = [edge for edge in rising_edges(time, reference, threshold) if after <= edge < end]
    whole = periods is None
    if whole:
        periods = min(len(sensor_edges), len(reference_edges)) - discard - 1
        if periods < 1:
            check_running(sensor_edges, min(discard, 1), end, f"{path}: osc_s", until)
            check_running(reference_edges, min(discard, 1), end, f"{path}: osc_r", until)
            raise WaveformError(f"{path}: too few edges ({len(sensor_edges)} sensor, {len(reference_edges)} reference)")

    period_s = mean_period(sensor_edges, periods, discard, f"{path}: osc_s", end, until)
    period_r = mean_period(reference_edges, periods, discard, f"{path}: osc_r", end, until)
    if not whole:
        check_slack(sensor_edges, discard + periods, end, f"{path}: osc_s", until)
        check_slack(reference_edges, discard + periods, end, f"{path}: osc_r", until)
    return {"period_s": period_s, "period_r": period_r, "ratio": period_s / period_r, "periods": periods}


@dataclass(frozen=True)
class Span:
    """Part of a waveform file between two mode changes."""
    path: str
    after: float = 0.0
    before: float = None


def parse_span(text, folder=".", changes=None):
    """Span from FILE, FILE@FROM or FILE@FROM:TO.

    A time is a number in seconds, or the name of a change time in
    'changes', the values that the deck wrote."""
    name, _, times = text.partition("@")
    if not name:
        raise WaveformError(f"{text!r}: no file name")
    path = name if os.path.isabs(name) else os.path.join(folder, name)
    if not times:
        return Span(path)

    def seconds(word):
        try:
            return float(word)
        except ValueError:
            pass
        if changes is None or word not in changes:
            raise WaveformError(f"{text!r}: {word!r} is neither a time in seconds nor a change time that the deck wrote")
        return changes[word]

    start, colon, stop = times.partition(":")
    after = seconds(start) if start else 0.0
    before = seconds(stop) if colon else None
    if after < 0 or (before is not None and before <= after):
        raise WaveformError(f"{text!r}: span must run forward from a time of 0 or more")
    return Span(path, after, before)


def measure_span(span, periods, discard=DISCARD):
    if isinstance(span, str):
        span = Span(span)
    return measure(span.path, periods, discard, span.after, span.before)


def reading_pf(ratio):
    return ratio * REFERENCE_PF


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def figures_reading(path, expected_pf, periods, after=0.0, windows=1):
    """Reading over one window, and with more windows the worst move of the
    reading from the first window to a later one, each window following the
    last."""
    if windows > 1 and periods is None:
        raise WaveformError("a window length in periods is needed for more than one window")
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
    if windows > 1:
        later = [reading_pf(measure(path, periods, DISCARD + index * periods, after)["ratio"])
                 for index in range(1, windows)]
        figures["window_shift_ff"] = max(abs(value - reading) for value in later) * 1e3
    return figures


def figures_offset(path, periods, discard=DISCARD):
    result = measure(path, periods, discard)
    return {"ratio": result["ratio"], "ratio_error_pct": (result["ratio"] - 1) * 100}


def _late(span, periods):
    """Ratio over the window of 'periods' that follows the first one."""
    if periods is None:
        raise WaveformError("a window length in periods is needed for a second window")
    span = Span(span) if isinstance(span, str) else span
    return measure(span.path, periods, DISCARD + periods, span.after, span.before)["ratio"]


def _gain(test, test_step):
    step = test_step - test
    return {"step_ratio": step, "step_error_pct": (step / (STEP_PF / REFERENCE_PF) - 1) * 100}


def figures_gain(test, test_step, periods, windows=1):
    """Test step against the drawn reference: (R_step - R_test) against 0.1.

    With two windows the figure is also read over the window that follows
    the first, and window_shift_pct is the late error less the first."""
    if windows not in (1, 2):
        raise WaveformError(f"{windows} windows: one or two are read")
    figures = _gain(measure_span(test, periods)["ratio"], measure_span(test_step, periods)["ratio"])
    if windows == 2:
        late = _gain(_late(test, periods), _late(test_step, periods))
        figures["step_error_late_pct"] = late["step_error_pct"]
        figures["window_shift_pct"] = late["step_error_pct"] - figures["step_error_pct"]
    return figures


def read_values(path):
    """Figures that a deck wrote as 'name = number' lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name.isidentifier():
            raise WaveformError(f"{path}:{number}: expected 'name = number', found {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if name in values:
            raise WaveformError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    return values


def read_mim_factor(path):
    """The 'mim_factor = X' line that the step deck writes."""
    values = read_values(path)
    if set(values) != {"mim_factor"}:
        raise WaveformError(f"{path}: one line 'mim_factor = X' expected, found {', '.join(values) or 'none'}")
    low, high = MIM_FACTOR_RANGE
    if not low < values["mim_factor"] < high:
        raise WaveformError(f"{path}: mim_factor {values['mim_factor']:g} lies outside {low:g} to {high:g}")
    return values["mim_factor"]


def _scaled(ratios, raised_ff, mim_factor):
    base, raised, test, test_step = ratios
    step = test_step - test
    if step <= 0:
        raise WaveformError("the test step does not lengthen the period")
    scaled_ff = (raised - base) / step * STEP_PF * 1e3
    figures = {"scaled_ff": scaled_ff, "scaled_error_pct": (scaled_ff / raised_ff - 1) * 100}
    if mim_factor is not None:
        figures["mim_factor"] = mim_factor
        figures["scaled_mim_ff"] = scaled_ff * mim_factor
        figures["scaled_mim_error_pct"] = (scaled_ff * mim_factor / raised_ff - 1) * 100
    return figures


def figures_step(base, raised, test, test_step, raised_ff, periods, mim_factor=None, windows=1):
    """Electrode step in units of the on-chip test step, against its drawn size.

    The step MIM follows the kit's cap corner and the electrode does not, so
    the scaled step reads 1 / mim_factor of its size. Where the factor is
    given, that corner is multiplied back out. With two windows the errors
    are also read over the window that follows the first, and
    window_shift_pct is the late scaled error less the first."""
    if windows not in (1, 2):
        raise WaveformError(f"{windows} windows: one or two are read")
    runs = (base, raised, test, test_step)
    figures = _scaled([measure_span(run, periods)["ratio"] for run in runs], raised_ff, mim_factor)
    if windows == 2:
        late = _scaled([_late(run, periods) for run in runs], raised_ff, mim_factor)
        figures["scaled_error_late_pct"] = late["scaled_error_pct"]
        if mim_factor is not None:
            figures["scaled_mim_error_late_pct"] = late["scaled_mim_error_pct"]
        figures["window_shift_pct"] = late["scaled_error_pct"] - figures["scaled_error_pct"]
    return figures


def figures_shift(low, high, name, periods, low_periods=None):
    """Reading shift in fF between two runs, as a magnitude.

    low_periods, where given, is the window of the first run, so that a
    steady run can be shorter than the one it is compared with."""
    low_window = periods if low_periods is None else low_periods
    shift = reading_pf(measure_span(high, periods)["ratio"]) - reading_pf(measure_span(low, low_window)["ratio"])
    return {name: abs(shift) * 1e3}


def supply_tag(volts):
    """1.62 -> '1v62', 1.8 -> '1v8'."""
    return f"{volts:.2f}".replace(".", "v").rstrip("0")


def figures_supply(supplies, electrodes, periods):
    """Readings of each electrode at each supply, and the largest excursion.

    electrodes maps a name (2p0) to one run for each supply, in the order
    of supplies. shift_NAME_ff is the largest reading less the smallest."""
    if len(supplies) < 2 or len(set(supplies)) != len(supplies):
        raise WaveformError(f"supplies {', '.join(f'{value:g}' for value in supplies)}: two or more different ones are needed")
    if not electrodes:
        raise WaveformError("no electrode")
    figures = {}
    for name, runs in electrodes.items():
        if len(runs) != len(supplies):
            raise WaveformError(f"electrode {name}: {len(runs)} runs for {len(supplies)} supplies")
        readings = [reading_pf(measure_span(run, periods)["ratio"]) * 1e3 for run in runs]
        for volts, reading in zip(supplies, readings):
            figures[f"reading_{name}_{supply_tag(volts)}_ff"] = reading
        figures[f"shift_{name}_ff"] = max(readings) - min(readings)
    return figures


def figures_ripple(cases, periods, ripple_hz=RIPPLE_HZ):
    """Worst reading shift under coherent ripple.

    Each case is (oscillator, clean, rippled runs), with the bias trimmed so
    that the named oscillator ('sensor' or 'reference') runs a whole number
    of ripple cycles a period. The clean run must show that within
    COHERENCE, and every rippled run must keep the clean run's period of
    that oscillator within SAME_BIAS. The shift is the worst magnitude over
    the rippled runs of every case."""
    figures, worst = {}, []
    for oscillator, clean, rippled in cases:
        key = {"sensor": "period_s", "reference": "period_r"}.get(oscillator)
        if key is None:
            raise WaveformError(f"{oscillator!r}: the trimmed oscillator is 'sensor' or 'reference'")
        if not rippled:
            raise WaveformError(f"{oscillator}: no rippled run")
        steady = measure_span(clean, periods)
        cycles = steady[key] * ripple_hz
        whole = round(cycles)
        if whole < 1 or abs(cycles / whole - 1) > COHERENCE:
            raise WaveformError(f"{_name(clean)}: the {oscillator} period is {cycles:.5f} ripple cycles, not within "
                                f"{COHERENCE:.2%} of a whole number, so the case is not coherent")
        reading = reading_pf(steady["ratio"])
        shifts = []
        for run in rippled:
            result = measure_span(run, periods)
            if abs(result[key] / steady[key] - 1) > SAME_BIAS:
                raise WaveformError(f"{_name(run)}: the {oscillator} period is {_ns(result[key])} against "
                                    f"{_ns(steady[key])} in the clean run, so the two do not share one bias")
            shifts.append(abs(reading_pf(result["ratio"]) - reading) * 1e3)
        figures[f"{oscillator}_cycles"] = cycles
        figures[f"{oscillator}_shift_ff"] = max(shifts)
        worst.append(max(shifts))
    if not worst:
        raise WaveformError("no ripple case")
    figures["shift_ff"] = max(worst)
    return figures


def figures_steps(paths, step_ff, periods):
    """Readings of an electrode stepped in equal steps, and each step read."""
    readings = [reading_pf(measure_span(path, periods)["ratio"]) * 1e3 for path in paths]
    if len(readings) < 2:
        raise WaveformError("at least two steps are needed")
    steps = [after - before for before, after in zip(readings, readings[1:])]
    figures = {f"reading_{index}_ff": value for index, value in enumerate(readings)}
    figures.update({"min_step_ff": min(steps), "max_step_ff": max(steps),
                    "worst_step_error_ff": max(abs(step - step_ff) for step in steps)})
    return figures


def figures_pulling(phases, step_sets, step_ff, periods, window):
    """Pulling of the two oscillators at equal capacitance.

    phases are runs at one capacitance from different relative phases, and
    their readings over 'periods' may spread by the spread printed. Each
    step set is a run of electrodes stepped by step_ff from one phase. The
    drift is the worst move of a reading from its first window of 'window'
    periods to its last, over every run."""
    if len(phases) < 2:
        raise WaveformError("at least two phases are needed")
    if periods is None or window < 1 or 2 * window > periods:
        raise WaveformError("the run needs a window length in periods and at least two windows of --window periods")
    runs = list(dict.fromkeys(list(phases) + [path for paths in step_sets for path in paths]))
    readings, drifts = {}, []
    for run in runs:
        readings[run] = reading_pf(measure_span(run, periods)["ratio"]) * 1e3
        first = reading_pf(measure_span(run, window)["ratio"])
        last = reading_pf(measure_span(run, window, DISCARD + periods - window)["ratio"])
        drifts.append(abs(last - first) * 1e3)

    at_phase = [readings[run] for run in phases]
    figures = {f"phase_{index}_ff": value for index, value in enumerate(at_phase)}
    figures["phase_spread_ff"] = max(at_phase) - min(at_phase)
    figures["drift_ff"] = max(drifts)
    steps = []
    for paths in step_sets:
        if len(paths) < 2:
            raise WaveformError("a step set needs at least two runs")
        values = [readings[run] for run in paths]
        steps += [after - before for before, after in zip(values, values[1:])]
    if steps:
        figures.update({"min_step_ff": min(steps), "max_step_ff": max(steps),
                        "worst_step_error_ff": max(abs(step - step_ff) for step in steps)})
    return figures


def figures_change(first, steady, after, periods):
    """First reading after a mode change against a steady reading."""
    first_ff = reading_pf(measure(first, periods, after=after)["ratio"]) * 1e3
    steady_ff = reading_pf(measure(steady, periods)["ratio"]) * 1e3
    return {"first_ff": first_ff, "steady_ff": steady_ff, "first_minus_steady_ff": first_ff - steady_ff}


def _name(span):
    return span if isinstance(span, str) else span.path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _path(folder, name):
    return name if os.path.isabs(name) else os.path.join(folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tinycapratio.ratio", description="Period ratio figures from oscillator waveforms.",
                                     epilog="A FILE may be a span, FILE@FROM or FILE@FROM:TO, read between two mode "
                                            "changes. A time is in seconds or names a line of --changes.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the waveform files")
    parser.add_argument("--periods", type=int, help="whole periods after the two discarded (default: all)")
    parser.add_argument("--changes", metavar="FILE", help="change times that the deck wrote, as 'name = seconds'")
    commands = parser.add_subparsers(dest="command", required=True)

    reading = commands.add_parser("reading")
    reading.add_argument("file")
    reading.add_argument("--expected-pf", type=float)
    reading.add_argument("--after", type=float, default=0.0, help="drop edges before this time (s)")
    reading.add_argument("--windows", type=int, default=1, help="windows of --periods read one after another")

    offset = commands.add_parser("offset")
    offset.add_argument("file")
    offset.add_argument("--discard", type=int, default=DISCARD, help="periods discarded after start-up (default: 2)")

    gain = commands.add_parser("gain")
    gain.add_argument("test")
    gain.add_argument("test_step")
    gain.add_argument("--windows", type=int, default=1, help="windows of --periods read one after another (1 or 2)")

    step = commands.add_parser("step")
    step.add_argument("base")
    step.add_argument("raised")
    step.add_argument("test")
    step.add_argument("test_step")
    step.add_argument("--raised-ff", type=float, default=100.0)
    step.add_argument("--mim-factor", metavar="FILE", help="file with the line 'mim_factor = X'")
    step.add_argument("--windows", type=int, default=1, help="windows of --periods read one after another (1 or 2)")

    shift = commands.add_parser("shift")
    shift.add_argument("--pair", nargs=3, action="append", required=True, metavar=("NAME", "LOW", "HIGH"))
    shift.add_argument("--low-periods", type=int, help="window of the LOW run (default: --periods)")

    supply = commands.add_parser("supply")
    supply.add_argument("--supplies", nargs="+", type=float, required=True, metavar="VOLTS")
    supply.add_argument("--electrode", nargs="+", action="append", required=True, metavar="NAME FILE",
                        help="electrode name (2p0) and its run at each supply")

    ripple = commands.add_parser("ripple")
    ripple.add_argument("--case", nargs="+", action="append", required=True,
                        metavar="OSCILLATOR CLEAN RIPPLED", help="sensor or reference, its clean run and rippled runs")
    ripple.add_argument("--ripple-mhz", type=float, default=RIPPLE_HZ / 1e6)

    steps = commands.add_parser("steps")
    steps.add_argument("files", nargs="+")
    steps.add_argument("--step-ff", type=float, required=True)

    pulling = commands.add_parser("pulling")
    pulling.add_argument("--phase", nargs="+", required=True, metavar="FILE", help="runs at one capacitance")
    pulling.add_argument("--steps", nargs="+", action="append", default=[], metavar="FILE", help="stepped runs")
    pulling.add_argument("--step-ff", type=float, required=True)
    pulling.add_argument("--window", type=int, required=True, help="periods of the first and last windows")

    change = commands.add_parser("change")
    change.add_argument("first")
    change.add_argument("steady")
    change.add_argument("--after", type=float, required=True, help="time of the mode change (s)")

    options = parser.parse_args(argv)
    path = lambda name: _path(options.dir, name)

    try:
        changes = None if options.changes is None else read_values(path(options.changes))
        span = lambda name: parse_span(name, options.dir, changes)
        if options.command == "reading":
            figures = figures_reading(path(options.file), options.expected_pf, options.periods, options.after,
                                      options.windows)
        elif options.command == "offset":
            figures = figures_offset(path(options.file), options.periods, options.discard)
        elif options.command == "gain":
            figures = figures_gain(span(options.test), span(options.test_step), options.periods, options.windows)
        elif options.command == "step":
            factor = None if options.mim_factor is None else read_mim_factor(path(options.mim_factor))
            figures = figures_step(span(options.base), span(options.raised), span(options.test),
                                   span(options.test_step), options.raised_ff, options.periods, factor,
                                   options.windows)
        elif options.command == "supply":
            electrodes = {}
            for words in options.electrode:
                if words[0] in electrodes:
                    raise WaveformError(f"--electrode {words[0]} is given twice")
                electrodes[words[0]] = [span(name) for name in words[1:]]
            figures = figures_supply(options.supplies, electrodes, options.periods)
        elif options.command == "ripple":
            cases = []
            for words in options.case:
                if len(words) < 3:
                    raise WaveformError(f"--case {' '.join(words)}: needs an oscillator, a clean run and a rippled run")
                cases.append((words[0], span(words[1]), [span(name) for name in words[2:]]))
            figures = figures_ripple(cases, options.periods, options.ripple_mhz * 1e6)
        elif options.command == "steps":
            figures = figures_steps([span(name) for name in options.files], options.step_ff, options.periods)
        elif options.command == "pulling":
            figures = figures_pulling([span(name) for name in options.phase],
                                      [[span(name) for name in names] for names in options.steps],
                                      options.step_ff, options.periods, options.window)
        elif options.command == "change":
            figures = figures_change(path(options.first), path(options.steady), options.after, options.periods)
        else:
            figures = {}
            for name, low, high in options.pair:
                figures.update(figures_shift(span(low), span(high), name, options.periods, options.low_periods))
    except WaveformError as error:
        print(f"ratio: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
