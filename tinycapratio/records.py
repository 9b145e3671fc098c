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
values, because the bench bias holds them. The ripple prediction
is the coherent worst case, a swing error equal to the tap ripple, without
the comparator's own supply rejection.
"""

import argparse
import csv
import dataclasses
import json
import os
import sys

from . import model

CORNERS   = ("tt", "ss_cold", "ff_hot")
SUPPLIES  = (1.62, 1.98)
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


def input_capacitance(record, supply, fast):
    name = "c_in_{}{}_ff".format("fast_" if fast else "", _supply_tag(supply))
    try:
        return record["comparator_input_ff"][name] * 1e-15
    except KeyError:
        raise RecordError(f"model.json at {record.get('corner')}: no {name}") from None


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
    """The oscillator at a supply end: swing scaled with the supply, and the
    comparator's trip points and delays and the latch's delays taken there."""
    ends = record.get("supply_ends", {})
    if supply not in SUPPLIES:
        raise RecordError(f"no block figures at {supply} V")
    side = "low" if supply == SUPPLIES[0] else "high"
    suffix = _supply_tag(supply)
    names = [f"td_h_{side}_ns", f"td_l_{side}_ns", f"trip_h_{side}_mv", f"trip_l_{side}_mv",
             f"delay_reset_{suffix}_ns", f"delay_set_{suffix}_ns"]
    missing = [name for name in names if name not in ends]
    if missing:
        raise RecordError(f"model.json at {record.get('corner')}: no {', '.join(missing)}")
    return dataclasses.replace(osc,
                               swing=osc.swing * supply / record["vdd"],
                               trip_high=ends[names[2]] * 1e-3,
                               trip_low=ends[names[3]] * 1e-3,
                               delay_high=(ends[names[0]] + ends[names[4]]) * 1e-9,
                               delay_low=(ends[names[1]] + ends[names[5]]) * 1e-9)


def supply_shift(sensor, reference, record, electrode_pf):
    """Reading at 1.98 V less reading at 1.62 V, in F."""
    readings = []
    for supply in SUPPLIES:
        trial = at_supply(with_electrode(sensor, record, electrode_pf, supply), record, supply)
        own = input_capacitance(record, record["vdd"], True)
        base = dataclasses.replace(reference, parasitic=reference.parasitic - own + input_capacitance(record, supply, True))
        readings.append(model.reading(trial, at_supply(base, record, supply)))
    return readings[1] - readings[0]


def ripple_shift(sensor, reference, record):
    """Coherent worst case: the swing moves by the tap ripple."""
    if record.get("tap_ripple_uv_pp") is None:
        raise RecordError(f"model.json at {record.get('corner')}: no tap ripple")
    return model.reading(sensor, reference) * record["tap_ripple_uv_pp"] * 1e-6 / model.effective_swing(sensor)


def tables(corners, figures):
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

    lines += ["", "Supply shift from 1.62 to 1.98 V and ripple shift, model against transistors (fF).", "",
              "| Figure | " + " | ".join(f"{corner} model | {corner} transistors" for corner in CORNERS) + " |",
              "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for label, row, shift in (
            ("Supply shift, 2.0 pF", "supply_2p0", lambda s, r, rec: supply_shift(s, r, rec, 2.0)),
            ("Supply shift, 3.2 pF", "supply_3p2", lambda s, r, rec: supply_shift(s, r, rec, 3.2)),
            ("Ripple shift, 2.0 pF", "ripple", ripple_shift)):
        cells = []
        for corner, (sensor, reference, record) in corners.items():
            measured = figures.get((row, corner))
            cells.append(f"{shift(sensor, reference, record) * 1e15:+.2f} | "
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

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    values = [2.0, 2.3, 2.6, 2.9, 3.2]
    for corner, (sensor, reference, record) in corners.items():
        axis.plot(values, [supply_shift(sensor, reference, record, value) * 1e15 for value in values], marker="o", label=corner)
    axis.set_xlabel("Electrode (pF)")
    axis.set_ylabel("Shift, 1.62 to 1.98 V (fF, model)")
    axis.grid(True, alpha=0.3)
    axis.legend()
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
        text = tables(corners, figures)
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
