# ----------------------------------------------------------------------------
# records.py  model records too long for sign-off, and datasheet curves
# ----------------------------------------------------------------------------
"""Records that the model makes from the parameters of a sign-off run.

The model bench writes model.json at each corner. This script reads them,
and the transistor figures in values.csv of the same run, and writes the
linearity of the reading from 2.0 to 3.2 pF, the resolution against the
number of periods, and the supply and ripple shifts that the model
predicts beside the transistor figures. With --plots it also draws the
datasheet's curves.

The supply prediction scales the swing with the supply, and takes the
comparator's input capacitance, trip points and delay and the latch's delay
from their block runs at each supply end. The currents stay at the corner's
values, because the bench bias holds them. The block runs give trip points
and delays at the two supply ends only, so between the ends, 1.8 V
included, the model interpolates them linearly in supply. The comparator's
input capacitance is also run at 1.8 V and is interpolated between the
supplies that it was run at. The supply record sets the model's readings
at 1.62, 1.8 and 1.98 V beside the supply bench's, and the model's
excursion, the largest reading less the smallest, beside the row's. The
ripple prediction is the coherent worst case, a swing error equal to the
tap ripple, without the comparator's own supply rejection.
"""

import argparse
import csv
import dataclasses
import json
import os
import re
import sys

from . import model

CORNERS   = ("tt", "ss_cold", "ff_hot")
SUPPLIES  = (1.62, 1.98)
SUPPLY_POINTS = (1.62, 1.8, 1.98)
CURVE_POINTS  = 13
ELECTRODES    = (2.0, 3.2)
SWEEP_PF  = (2.0, 2.3, 2.6, 2.9, 3.2)
PERIOD_COUNTS = (8, 16, 32, 64, 128, 256, 512)


class RecordError(Exception):
    """A sign-off run that cannot give the records."""


def load(spec):
    """{corner: (sensor, reference, record)} from the model bench's runs."""
    corners = {}
    for corner in CORNERS:
        path = os.path.join(spec, "model", corner, "model.json")
        try:
            with open(path) as handle:
                record = json.load(handle)
            sensor = model.Oscillator(**record["sensor"])
            reference = model.Oscillator(**record["reference"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise RecordError(f"{path}: cannot read the model's parameters ({error})") from None
        corners[corner] = (sensor, reference, record)
    return corners


def transistor_figures(spec):
    """{(row, corner): value} from the run's values.csv."""
    path = os.path.join(spec, "values.csv")
    try:
        with open(path) as handle:
            return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"{path}: cannot read the transistor figures ({error})") from None


def _between(supply, low, high, low_value, high_value):
    return low_value + (high_value - low_value) * (supply - low) / (high - low)


def input_capacitance(record, supply, fast):
    """The comparator's input capacitance at a supply, interpolated linearly
    between the supplies that its block run covers where it has no run at
    that supply."""
    name = "c_in_{}{}_ff".format("fast_" if fast else "", _supply_tag(supply))
    inputs = record.get("comparator_input_ff", {})
    if name in inputs:
        return inputs[name] * 1e-15
    prefix = "c_in_fast_" if fast else "c_in_"
    known = sorted((volts, inputs[key]) for volts in SUPPLY_POINTS
                   for key in [f"{prefix}{_supply_tag(volts)}_ff"] if key in inputs)
    below = [point for point in known if point[0] < supply]
    above = [point for point in known if point[0] > supply]
    if not below or not above:
        raise RecordError(f"model.json at {record.get('corner')}: no {name}")
    (low, low_value), (high, high_value) = below[-1], above[0]
    return _between(supply, low, high, low_value, high_value) * 1e-15


def _supply_tag(supply):
    return f"{supply:.2f}".replace(".", "v").rstrip("0")


def slope_input(record, supply, electrode_pf):
    """Comparator input capacitance at the slope of an electrode, between the
    2.0 pF and 3.2 pF slopes that the block bench ramps, linear in slope."""
    fast = input_capacitance(record, supply, True)
    slow = input_capacitance(record, supply, False)
    share = (1 / electrode_pf - 1 / 2.0) / (1 / 3.2 - 1 / 2.0)
    return fast + (slow - fast) * share


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def with_electrode(sensor, record, electrode_pf, supply=None):
    """The sensor on another electrode, with the comparator's input
    capacitance at that electrode's slope."""
    supply = record["vdd"] if supply is None else supply
    own = input_capacitance(record, record["vdd"], True)
    return dataclasses.replace(sensor, capacitance=electrode_pf * 1e-12,
                               parasitic=sensor.parasitic - own + slope_input(record, supply, electrode_pf))


def linearity(sensor, reference, record):
    """Reading at each electrode value, and its distance from the line
    through the two ends, in F."""
    readings = [model.reading(with_electrode(sensor, record, value), reference) for value in SWEEP_PF]
    slope = (readings[-1] - readings[0]) / (SWEEP_PF[-1] - SWEEP_PF[0])
    return [(value, reading, reading - (readings[0] + slope * (value - SWEEP_PF[0])))
            for value, reading in zip(SWEEP_PF, readings)]


def at_supply(osc, record, supply):
    """The oscillator at a supply: swing scaled with the supply, and the
    comparator's trip points and delays and the latch's delays taken from
    their block runs at the supply ends. Between the ends each of them is
    interpolated linearly in supply, because the block runs cover the ends
    only."""
    ends = record.get("supply_ends", {})
    low, high = SUPPLIES
    if not low <= supply <= high:
        raise RecordError(f"no block figures at {supply} V, outside {low} to {high} V")
    names = {}
    for side, volts in (("low", low), ("high", high)):
        suffix = _supply_tag(volts)
        names[side] = [f"td_h_{side}_ns", f"td_l_{side}_ns", f"trip_h_{side}_mv", f"trip_l_{side}_mv",
                       f"delay_reset_{suffix}_ns", f"delay_set_{suffix}_ns"]
    needed = names["low"] + names["high"] if low < supply < high else names["low" if supply == low else "high"]
    missing = [name for name in needed if name not in ends]
    if missing:
        raise RecordError(f"model.json at {record.get('corner')}: no {', '.join(missing)}")
    if supply == low:
        values = [ends[name] for name in names["low"]]
    elif supply == high:
        values = [ends[name] for name in names["high"]]
    else:
        values = [_between(supply, low, high, ends[at_low], ends[at_high])
                  for at_low, at_high in zip(names["low"], names["high"])]
    td_h, td_l, trip_h, trip_l, delay_reset, delay_set = values
    return dataclasses.replace(osc,
                               swing=osc.swing * supply / record["vdd"],
                               trip_high=trip_h * 1e-3,
                               trip_low=trip_l * 1e-3,
                               delay_high=(td_h + delay_reset) * 1e-9,
                               delay_low=(td_l + delay_set) * 1e-9)


def supply_reading(sensor, reference, record, electrode_pf, supply):
    """Reading of an electrode at a supply, in F."""
    trial = at_supply(with_electrode(sensor, record, electrode_pf, supply), record, supply)
    own = input_capacitance(record, record["vdd"], True)
    base = dataclasses.replace(reference, parasitic=reference.parasitic - own + input_capacitance(record, supply, True))
    return model.reading(trial, at_supply(base, record, supply))


def supply_shift(sensor, reference, record, electrode_pf):
    """Reading at 1.98 V less reading at 1.62 V, in F."""
    low, high = (supply_reading(sensor, reference, record, electrode_pf, supply) for supply in SUPPLIES)
    return high - low


def supply_excursion(sensor, reference, record, electrode_pf):
    """Largest reading less smallest at the supply bench's three supplies, in F."""
    readings = [supply_reading(sensor, reference, record, electrode_pf, supply) for supply in SUPPLY_POINTS]
    return max(readings) - min(readings)


def supply_curve(sensor, reference, record, electrode_pf, points=CURVE_POINTS):
    """(supply, reading in F) from one supply end to the other."""
    low, high = SUPPLIES
    supplies = [low + (high - low) * index / (points - 1) for index in range(points)]
    return [(supply, supply_reading(sensor, reference, record, electrode_pf, supply)) for supply in supplies]


def transistor_readings(spec, corner):
    """{(electrode, supply): reading in fF} that the supply bench printed at a
    corner, or None where the run has no supply folder at that corner."""
    folder = os.path.join(spec, "supply", corner)
    if not os.path.isdir(folder):
        return None
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the supply readings ({error.strerror})") from None
    readings = {}
    for electrode in ELECTRODES:
        for supply in SUPPLY_POINTS:
            name = f"reading_{electrode:.1f}_{_supply_tag(supply)}_ff".replace(".", "p", 1)
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise RecordError(f"{path}: {'no' if not found else 'more than one'} line {name} = ...")
            try:
                readings[(electrode, supply)] = float(found[0])
            except ValueError:
                raise RecordError(f"{path}: not a number in {name} = {found[0]}") from None
    return readings


def ripple_shift(sensor, reference, record):
    """Coherent worst case: the swing moves by the tap ripple."""
    if record.get("tap_ripple_uv_pp") is None:
        raise RecordError(f"model.json at {record.get('corner')}: no tap ripple")
    return model.reading(sensor, reference) * record["tap_ripple_uv_pp"] * 1e-6 / model.effective_swing(sensor)


def tables(corners, figures, spec=None):
    lines = ["# Model records", "",
             "Reading of the electrode from 2.0 to 3.2 pF, and its distance from the line through both ends (fF).", "",
             "| Electrode (pF) | " + " | ".join(f"{corner} reading | {corner} off line" for corner in CORNERS) + " |",
             "|---" * (1 + 2 * len(CORNERS)) + "|"]
    sweeps = {corner: linearity(sensor, reference, record) for corner, (sensor, reference, record) in corners.items()}
    for index, value in enumerate(SWEEP_PF):
        cells = [f"{sweeps[c][index][1] * 1e15:.1f} | {sweeps[c][index][2] * 1e15:+.2f}" for c in CORNERS]
        lines.append(f"| {value:.1f} | " + " | ".join(cells) + " |")

    lines += ["", "Resolution at 2.0 pF against the number of periods of each oscillator (fF rms, model).", "",
              "| Periods | " + " | ".join(CORNERS) + " |", "|---" * (1 + len(CORNERS)) + "|"]
    for periods in PERIOD_COUNTS:
        cells = [f"{model.resolution_terms(s, r, periods)['total'] * 1e15:.2f}" for s, r, _ in corners.values()]
        lines.append(f"| {periods} | " + " | ".join(cells) + " |")

    lines += ["", "Reading against supply, model against the supply bench (fF). Between 1.62 and 1.98 V, 1.8 V "
              "included, the model's comparator trip points and delays and latch delays are interpolated linearly "
              "between their block runs at the two ends.", "",
              "| Electrode (pF) | Supply (V) | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS)
              + " |", "|---" * (2 + 2 * len(CORNERS)) + "|"]
    measured = {corner: transistor_readings(spec, corner) for corner in CORNERS} if spec else {}
    for electrode in ELECTRODES:
        for supply in SUPPLY_POINTS:
            cells = []
            for corner, (sensor, reference, record) in corners.items():
                points = measured.get(corner)
                cells.append(f"{supply_reading(sensor, reference, record, electrode, supply) * 1e15:.1f} | "
                             + ("not run" if points is None else f"{points[(electrode, supply)]:.1f}"))
            lines.append(f"| {electrode:.1f} | {supply:.2f} | " + " | ".join(cells) + " |")

    lines += ["", "Supply shift, the largest reading less the smallest at 1.62, 1.8 and 1.98 V, and ripple shift, "
              "model against transistors (fF).", "",
              "| Figure | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
              "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for label, row, shift in (
            ("Supply shift, 2.0 pF", "supply_2p0", lambda s, r, rec: supply_excursion(s, r, rec, 2.0)),
            ("Supply shift, 3.2 pF", "supply_3p2", lambda s, r, rec: supply_excursion(s, r, rec, 3.2)),
            ("Ripple shift, 2.0 pF", "ripple", ripple_shift)):
        cells = []
        for corner, (sensor, reference, record) in corners.items():
            measured = figures.get((row, corner))
            cells.append(f"{shift(sensor, reference, record) * 1e15:.2f} | "
                         + ("not run" if measured is None else f"{measured:.2f}"))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

def plots(corners, figures, spec, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (sensor, reference, record) in corners.items():
        sweep = linearity(sensor, reference, record)
        line, = axis.plot([value for value, _, _ in sweep], [(reading * 1e12 / value - 1) * 100 for value, reading, _ in sweep],
                          marker="o", label=f"{corner}, model")
        if ("function", corner) in figures:
            axis.plot([2.6], [figures[("function", corner)]], marker="x", markersize=10, linestyle="none",
                      color=line.get_color(), label=f"{corner}, transistors")
    axis.set_xlabel("Electrode (pF)")
    axis.set_ylabel("Reading error (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="center right")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "curve_reading.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (sensor, reference, _) in corners.items():
        axis.loglog(PERIOD_COUNTS, [model.resolution_terms(sensor, reference, n)["total"] * 1e15 for n in PERIOD_COUNTS],
                    marker="o", label=corner)
    axis.axhline(1.0, color="gray", linestyle="--", linewidth=1)
    axis.set_xlabel("Periods of each oscillator")
    axis.set_ylabel("Resolution at 2.0 pF (fF rms, model)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "curve_resolution.png"))
    plt.close(figure)

    # Each curve and each set of points is drawn from its own 1.62 V
    # reading, because the model's absolute reading sits tens of fF from
    # the channel's and would hide the few fF that the supply moves.
    figure, axes = plt.subplots(1, len(ELECTRODES), figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, electrode in zip(axes, ELECTRODES):
        for corner, (sensor, reference, record) in corners.items():
            curve = supply_curve(sensor, reference, record, electrode)
            line, = axis.plot([supply for supply, _ in curve], [(reading - curve[0][1]) * 1e15 for _, reading in curve],
                              label=f"{corner}, model")
            points = transistor_readings(spec, corner)
            if points is not None:
                start = points[(electrode, SUPPLY_POINTS[0])]
                axis.plot(SUPPLY_POINTS, [points[(electrode, supply)] - start for supply in SUPPLY_POINTS], marker="x",
                          markersize=8, linestyle="none", color=line.get_color(), label=f"{corner}, transistors")
        axis.set_title(f"{electrode:.1f} pF", fontsize=9)
        axis.set_xlabel("Supply (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Reading from its 1.62 V value (fF)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "curve_supply.png"))
    plt.close(figure)

    path = os.path.join(spec, "model", "tt", "channel", "ramps.txt")
    try:
        with open(path) as handle:
            rows = [[float(word) for word in line.split()] for line in handle.readlines()[1:] if line.strip()]
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read the waveforms ({error})") from None
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot([row[0] * 1e6 for row in rows], [row[1] for row in rows], label="sense_s (2.0 pF electrode)")
    axis.plot([row[0] * 1e6 for row in rows], [row[2] for row in rows], label="sense_r (reference)", alpha=0.8)
    axis.set_xlabel("Time after en (us)")
    axis.set_ylabel("Node voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "curve_ramps.png"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records", description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default="build/signoff/tinycapratio/spec")
    parser.add_argument("--out", default="build/records/records.md")
    parser.add_argument("--plots", metavar="FOLDER", help="draw the datasheet curves into FOLDER")
    options = parser.parse_args(argv)
    try:
        corners = load(options.spec)
        figures = transistor_figures(options.spec)
        text = tables(corners, figures, options.spec)
        if options.plots:
            plots(corners, figures, options.spec, options.plots)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
