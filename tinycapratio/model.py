# ----------------------------------------------------------------------------
# model.py  period errors and noise of the two oscillators
# ----------------------------------------------------------------------------
"""First-order model of the channel.

Each oscillator ramps its capacitor C + C_p between the thresholds with the
source current I_up and the sink current I_dn. The comparator decides
d_H above V_H and d_L above V_L for a slow ramp, and the loop then turns
the ramp round t_dH and t_dL later, so

    T = (C + C_p) (dV + d_H - d_L) (1 / I_up + 1 / I_dn) + 2 (t_dH + t_dL)

which is T = 2 (C + C_p) (dV + d_H - d_L) / I + 4 t_d for equal currents.
The reading is C_ref T_s / T_r with C_ref = 2.0 pF drawn.

Resolution counts quantization, comparator threshold noise and ramp
current noise. A word counts clock cycles over N periods, and both of its
ends fall at a random phase of the clock, so its error is the difference
of two uniform phases, 1 / sqrt(6) counts rms. Threshold noise sigma_v at
each crossing moves the window of one oscillator by sqrt(2 / N) sigma_v / dV
of its length. Current noise sigma_I moves each half period by sigma_I / I
of its length. Every noise term is an estimate, because ngspice has no
periodic noise analysis.
"""

import math
import random
from dataclasses import dataclass, replace

REFERENCE_PF = 2.0
CLOCK_NS     = 10.0
PERIODS      = 128


@dataclass(frozen=True)
class Oscillator:
    """One oscillator's parameters, in F, V, A and s."""
    capacitance: float
    parasitic: float
    swing: float
    trip_high: float
    trip_low: float
    source: float
    sink: float
    delay_high: float
    delay_low: float
    threshold_noise: float = 0.0
    source_noise: float = 0.0
    sink_noise: float = 0.0


# ----------------------------------------------------------------------------
# Periods and reading
# ----------------------------------------------------------------------------

def effective_swing(osc):
    return osc.swing + osc.trip_high - osc.trip_low


def ramp_time(osc):
    """Both ramps of one period, without the loop delay."""
    return (osc.capacitance + osc.parasitic) * effective_swing(osc) * (1 / osc.source + 1 / osc.sink)


def period(osc):
    return ramp_time(osc) + 2 * (osc.delay_high + osc.delay_low)


def delay_capacitance(osc):
    """C_d, the capacitance that the loop delay acts as."""
    return 2 * (osc.delay_high + osc.delay_low) / (effective_swing(osc) * (1 / osc.source + 1 / osc.sink))


def reading(sensor, reference):
    """Reading in F: C_ref T_s / T_r."""
    return REFERENCE_PF * 1e-12 * period(sensor) / period(reference)


def sensitivity(sensor, reference):
    """Change of the reading for one farad more on the electrode."""
    return REFERENCE_PF * 1e-12 * (ramp_time(sensor) / (sensor.capacitance + sensor.parasitic)) / period(reference)


# ----------------------------------------------------------------------------
# Noise terms, each as a relative error of the reading
# ----------------------------------------------------------------------------

def quantization(sensor, reference, periods=PERIODS, clock=CLOCK_NS * 1e-9):
    counts_s = periods * period(sensor) / clock
    counts_r = periods * period(reference) / clock
    word = 1 / math.sqrt(6)
    return math.hypot(word / counts_s, word / counts_r)


def jitter(sensor, reference, periods=PERIODS):
    one = [math.sqrt(2 / periods) * osc.threshold_noise / effective_swing(osc) for osc in (sensor, reference)]
    return math.hypot(*one)


def current_noise(sensor, reference):
    """Each oscillator's own source and sink noise, each over half a period."""
    one = [math.hypot(osc.source_noise / osc.source, osc.sink_noise / osc.sink) / 2 for osc in (sensor, reference)]
    return math.hypot(*one)


def resolution_terms(sensor, reference, periods=PERIODS, clock=CLOCK_NS * 1e-9):
    """Each term and the total, in F referred to the electrode."""
    scale = reading(sensor, reference) / sensitivity(sensor, reference)
    terms = {
        "quantization": quantization(sensor, reference, periods, clock) * scale,
        "jitter": jitter(sensor, reference, periods) * scale,
        "current": current_noise(sensor, reference) * scale,
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# ----------------------------------------------------------------------------
# Monte Carlo of the count
# ----------------------------------------------------------------------------

def edge_times(osc, periods, start, rng):
    """Rising output edges of one oscillator with noisy crossings.

    The output rises at each V_L crossing. A crossing that comes early by
    e / slope turns the ramp round e lower, so it shortens both ramps that
    meet there. The currents move each ramp for the whole conversion,
    because their noise lies below the conversion rate."""
    up = osc.source * (1 + rng.gauss(0, osc.source_noise / osc.source))
    down = osc.sink * (1 + rng.gauss(0, osc.sink_noise / osc.sink))
    capacitance = osc.capacitance + osc.parasitic
    delays = osc.delay_high + osc.delay_low
    level = 0.0
    time = start
    edges = [time]
    for _ in range(periods):
        high = effective_swing(osc) + rng.gauss(0, osc.threshold_noise)
        low = rng.gauss(0, osc.threshold_noise)
        time += capacitance * (high - level) / up + capacitance * (high - low) / down + 2 * delays
        level = low
        edges.append(time)
    return edges


def count(first, last, clock, phase):
    """Clock cycles between the edges, each taken at the next clock edge."""
    return math.floor((last - phase) / clock) - math.floor((first - phase) / clock)


def monte_carlo(sensor, reference, trials, seed, periods=PERIODS, clock=CLOCK_NS * 1e-9):
    """rms error of the reading in F referred to the electrode, from counted words.

    Quantization depends on where the window's length falls between two
    clock counts, so each trial moves the electrode by a random part of one
    count of the sensor's word and compares with the noiseless reading
    there."""
    rng = random.Random(seed)
    per_count = clock / (periods * ramp_time(sensor) / (sensor.capacitance + sensor.parasitic))
    errors = []
    for _ in range(trials):
        trial = with_capacitance(sensor, sensor.capacitance + rng.uniform(0, per_count))
        phase = rng.uniform(0, clock)
        words = []
        for osc in (trial, reference):
            edges = edge_times(osc, periods, rng.uniform(0, period(osc)), rng)
            words.append(count(edges[0], edges[-1], clock, phase))
        errors.append(REFERENCE_PF * 1e-12 * words[0] / words[1] - reading(trial, reference))
    mean = sum(errors) / trials
    spread = math.sqrt(sum((value - mean) ** 2 for value in errors) / (trials - 1))
    return spread / sensitivity(sensor, reference)


def with_capacitance(osc, capacitance):
    return replace(osc, capacitance=capacitance)
