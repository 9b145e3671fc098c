# ----------------------------------------------------------------------------
# trains.py  oscillator edge trains for the counter testbench
# ----------------------------------------------------------------------------
"""Oscillator edge trains for the counter's logic testbench.

Times are whole picoseconds from the clock edge at which en rises, which
is the train's time zero, and the count clock's rising edges fall on whole
multiples of CLOCK_PS in that frame. Each oscillator starts at rest and
gives its first rising edge at its start phase. Every later period is the
nominal one plus a Gaussian draw of the rms jitter, and the output is high
for the first half of each period.

The window of an oscillator runs from its rising edge DISCARD + 1 to edge
DISCARD + PERIODS + 1, and its length is taken from the times as written.
An oscillator with too few edges has no window, and the counter's watchdog
must end the conversion.

A cases file holds one or more cases, each one or more conversions:

    clock_ps 10000
    case NAME CONVERSIONS
    conversion TEST TSTEP EXTRA_START_PS WORD_S WORD_R EDGES_S EDGES_R
    RISE FALL            one line for each sensor edge, then each reference edge

TEST is the level of the test pin, TSTEP the level that tstep must take
and EXTRA_START_PS the time of a start pulse during the conversion (-1 for
none). WORD_S and WORD_R are the expected words, each window's length in
clock periods with four decimals, which is exact, or -1 where the window
never closes. Lines that start with '#' are comments.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import model

CLOCK_PS = 10000
DISCARD  = 2
PERIODS  = 128
EDGES    = DISCARD + PERIODS + 1
FULL     = 2 ** 14 - 1


class TrainError(Exception):
    """A train or cases file that the testbench cannot use."""


# ----------------------------------------------------------------------------
# Oscillator period
# ----------------------------------------------------------------------------

# The model at the architecture's typical values, because the testbench
# runs at no corner
SWING_PER_VDD = 0.22
CURRENT_UA    = 5.0
PARASITIC_PF  = 0.1
DELAY_NS      = 3.0


def period_ns(capacitance_pf, vdd):
    """The model's period, T = 2 (C + C_p) dV / I + 4 t_d."""
    osc = model.Oscillator(capacitance=capacitance_pf * 1e-12, parasitic=PARASITIC_PF * 1e-12,
                           swing=SWING_PER_VDD * vdd, trip_high=0.0, trip_low=0.0,
                           source=CURRENT_UA * 1e-6, sink=CURRENT_UA * 1e-6,
                           delay_high=DELAY_NS * 1e-9, delay_low=DELAY_NS * 1e-9)
    return model.period(osc) * 1e9


# ----------------------------------------------------------------------------
# Edge trains
# ----------------------------------------------------------------------------

@dataclass
class Train:
    rises: list
    falls: list

    @property
    def window_ps(self):
        """Window length in picoseconds, or None when the window never closes."""
        if len(self.rises) < EDGES:
            return None
        return self.rises[EDGES - 1] - self.rises[DISCARD]

    @property
    def word(self):
        """Expected word as written, the window in clock periods, or '-1'."""
        window = self.window_ps
        if window is None:
            return "-1"
        return f"{window // CLOCK_PS}.{window % CLOCK_PS:04d}"


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrainError(f"{name} must be a positive number, found {value!r}")


def edge_train(period, edges, first, jitter=0.0, seed=0):
    """Rising and falling edge times of one oscillator.

    period, first (the first rising edge) and jitter (rms, of each period)
    are in ns, edges counts the rising edges."""
    _positive("period", period)
    _positive("start phase", first)
    if not isinstance(edges, int) or edges < 1:
        raise TrainError(f"edge count must be a positive whole number, found {edges!r}")
    if not math.isfinite(jitter) or not 0 <= jitter < period / 10:
        raise TrainError(f"jitter must lie from 0 to a tenth of the period, found {jitter!r}")

    periods = period + jitter * np.random.default_rng(seed).standard_normal(edges)
    rises = first + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    falls = rises + periods / 2
    return Train([int(round(time * 1e3)) for time in rises], [int(round(time * 1e3)) for time in falls])


# ----------------------------------------------------------------------------
# Cases file
# ----------------------------------------------------------------------------

@dataclass
class Conversion:
    sensor: Train
    reference: Train
    test: bool = False
    tstep: bool = False
    extra_start_ns: float = None


@dataclass
class Case:
    name: str
    conversions: list = field(default_factory=list)


def write_cases(path, cases, note):
    """Write the cases file that the testbench reads."""
    names = [case.name for case in cases]
    if len(set(names)) != len(names) or not all(name and name.isidentifier() for name in names):
        raise TrainError(f"case names must be distinct identifiers, found {names}")

    lines = [f"# {note}", f"clock_ps {CLOCK_PS}"]
    for case in cases:
        if not case.conversions:
            raise TrainError(f"case {case.name} has no conversion")
        lines.append(f"case {case.name} {len(case.conversions)}")
        for conversion in case.conversions:
            extra = -1 if conversion.extra_start_ns is None else int(round(conversion.extra_start_ns * 1e3))
            sensor, reference = conversion.sensor, conversion.reference
            lines.append(f"conversion {int(conversion.test)} {int(conversion.tstep)} {extra} "
                         f"{sensor.word} {reference.word} {len(sensor.rises)} {len(reference.rises)}")
            for train in (sensor, reference):
                lines += [f"{rise} {fall}" for rise, fall in zip(train.rises, train.falls)]

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _integers(path, number, fields, count):
    if len(fields) != count:
        raise TrainError(f"{path}:{number}: expected {count} fields, found {len(fields)}")
    try:
        return [int(value) for value in fields]
    except ValueError:
        raise TrainError(f"{path}:{number}: not a whole number in {' '.join(fields)!r}") from None


def read_cases(path):
    """Read a cases file back, checking every count and edge order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrainError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    rows.reverse()

    def take(keyword=None):
        if not rows:
            raise TrainError(f"{path}: ends early")
        number, fields = rows.pop()
        if keyword is not None and fields[0] != keyword:
            raise TrainError(f"{path}:{number}: expected '{keyword}', found {fields[0]!r}")
        return number, fields

    number, fields = take("clock_ps")
    if _integers(path, number, fields[1:], 1) != [CLOCK_PS]:
        raise TrainError(f"{path}:{number}: clock period must be {CLOCK_PS} ps")

    cases = []
    while rows:
        number, fields = take("case")
        if len(fields) != 3:
            raise TrainError(f"{path}:{number}: expected 'case NAME CONVERSIONS'")
        case = Case(fields[1])
        for _ in range(_integers(path, number, fields[2:], 1)[0]):
            number, fields = take("conversion")
            if len(fields) != 8:
                raise TrainError(f"{path}:{number}: expected 7 fields after 'conversion', found {len(fields) - 1}")
            test, tstep, extra, edges_s, edges_r = _integers(path, number, fields[1:4] + fields[6:], 5)
            trains = []
            for edges, word in ((edges_s, fields[4]), (edges_r, fields[5])):
                pairs = [_integers(path, *take(), 2) for _ in range(edges)]
                train = Train([rise for rise, _ in pairs], [fall for _, fall in pairs])
                times = [time for pair in pairs for time in pair]
                if any(later <= earlier for earlier, later in zip(times, times[1:])) or (times and times[0] <= 0):
                    raise TrainError(f"{path}: case {case.name}: edge times do not increase")
                if train.word != word:
                    raise TrainError(f"{path}: case {case.name}: word {word} does not match its edges")
                trains.append(train)
            case.conversions.append(Conversion(trains[0], trains[1], bool(test), bool(tstep),
                                               None if extra < 0 else extra / 1e3))
        cases.append(case)

    if not cases:
        raise TrainError(f"{path}: no case")
    return cases

