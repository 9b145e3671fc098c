# ----------------------------------------------------------------------------
# model_bench.py  block simulations, the model and its channel check
# ----------------------------------------------------------------------------
"""Model bench: simulates every block at the sign-off corner, fills the
model with the results, and compares its periods with a channel transient
at 2.0 pF at the same corner.

It runs as a command bench, so the sign-off command gives the corner's
kit header and the cells in SIGNOFF_HEADER and SIGNOFF_NETLIST, and a run
folder in SIGNOFF_DIR. Each deck below is copied there with the header and
the cells in front, and run by ngspice in a folder of its own. A deck that
fails, or a figure that a deck does not print, stops the bench.
"""

import argparse
import dataclasses
import json
import os
import re
import subprocess
import sys

from . import model
from .ratio import WaveformError, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECKS = {
    "bias":       "bench/bias.sp",
    "ladder":     "bench/ladder.sp",
    "latch":      "bench/latch.sp",
    "comp":       "bench/model/comp.sp",
    "comp_ends":  "bench/comp.sp",
    "comp_input": "bench/comp_input.sp",
    "ports":      "bench/model/ports.sp",
    "noise":      "bench/model/noise.sp",
    "channel":    "bench/model/channel.sp",
}

ELECTRODE_PF    = 2.0
CHANNEL_PERIODS = 2
TRIALS          = 2000
SEED            = 1
AGREEMENT       = 0.15
LINEAR_GAIN     = 10

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A block simulation that cannot give the model a parameter."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def assemble(deck, header, netlist):
    """Deck text with the kit header and the cells after its title line, and
    its own includes made absolute."""
    folder = os.path.dirname(os.path.join(ROOT, deck))
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {os.path.normpath(os.path.join(folder, match.group(1)))}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def parse_figures(text, source):
    """Figures printed as 'name = number', the last of each name. Measures
    inside a deck's loops print their own names on the way."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{source}: {name} is {match.group(2)}")
        figures[name] = value
    return figures


def run_deck(name, folder, header, netlist):
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, "run.sp")
    with open(path, "w") as handle:
        handle.write(assemble(DECKS[name], header, netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    return parse_figures(result.stdout, name), work


def need(figures, block, *names):
    missing = [name for name in names if name not in figures.get(block, {})]
    if missing:
        raise BenchError(f"{block}: no {', '.join(missing)} in its output")
    return [figures[block][name] for name in names]


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def sense_wire(netlist_path, node):
    """Wire load on a sense node, from the channel netlist."""
    pattern = re.compile(rf"^Cw_{node}\s+{node}\s+vss\s+(\S+)\s*$", re.IGNORECASE)
    with open(netlist_path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                return spice_number(match.group(1))
    raise BenchError(f"{netlist_path}: no wire load on {node}")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def comparator_input(figures, vdd):
    """Comparator input capacitance at the 2.0 pF slope and the corner supply."""
    name = "c_in_fast_{}_ff".format(f"{vdd:.2f}".replace(".", "v").rstrip("0"))
    (value,) = need(figures, "comp_input", name)
    return value * 1e-15


def oscillators(figures, vdd, channel_netlist):
    """Sensor on the 2.0 pF electrode and the reference, from the block figures."""
    source_low, source_high, sink_high, sink_low = need(figures, "bias", "source_ua_vl", "source_ua_vh", "sink_ua_vh", "sink_ua_vl")
    high, low = need(figures, "ladder", "vh_frac", "vl_frac")
    latch_set, latch_reset = need(figures, "latch", "delay_set_ns", "delay_reset_ns")
    delay_high, delay_low, trip_high, trip_low = need(figures, "comp", "td_h_ns", "td_l_ns", "trip_h_mv", "trip_l_mv")
    sensor_port, reference_port = need(figures, "ports", "sensor_ff", "reference_ff")
    noise_high, noise_low, source_noise, sink_noise = need(figures, "noise", "threshold_h_uv", "threshold_l_uv", "source_noise_pa", "sink_noise_pa")
    gains = need(figures, "noise", "stage3_gain_h", "stage3_gain_l")
    if min(gains) < LINEAR_GAIN:
        raise BenchError(f"noise: comparator gain to stage3 is {min(gains):.3g}, so stage3 is not linear at the decision point")

    # The comparator crosses V_H while charging, and cmp rising resets the latch.
    common = dict(
        swing=(high - low) * vdd,
        trip_high=trip_high * 1e-3,
        trip_low=trip_low * 1e-3,
        source=(source_low + source_high) / 2 * 1e-6,
        sink=(sink_low + sink_high) / 2 * 1e-6,
        delay_high=(delay_high + latch_reset) * 1e-9,
        delay_low=(delay_low + latch_set) * 1e-9,
        threshold_noise=max(noise_high, noise_low) * 1e-6,
        source_noise=source_noise * 1e-12,
        sink_noise=sink_noise * 1e-12,
    )
    loads = comparator_input(figures, vdd)
    sensor = model.Oscillator(
        capacitance=ELECTRODE_PF * 1e-12,
        parasitic=sensor_port * 1e-15 - ELECTRODE_PF * 1e-12 + loads + sense_wire(channel_netlist, "sense_s"),
        **common)
    reference = model.Oscillator(
        capacitance=reference_port * 1e-15,
        parasitic=loads + sense_wire(channel_netlist, "sense_r"),
        **common)
    return sensor, reference


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures_model(sensor, reference, channel):
    """Model figures against the channel's periods (s)."""
    terms = model.resolution_terms(sensor, reference)
    error_s = (model.period(sensor) / channel["period_s"] - 1) * 100
    error_r = (model.period(reference) / channel["period_r"] - 1) * 100
    return {
        "period_s_ns": model.period(sensor) * 1e9,
        "period_r_ns": model.period(reference) * 1e9,
        "channel_period_s_ns": channel["period_s"] * 1e9,
        "channel_period_r_ns": channel["period_r"] * 1e9,
        "period_error_s_pct": error_s,
        "period_error_r_pct": error_r,
        "period_error_pct": max(error_s, error_r, key=abs),
        "reading_ff": model.reading(sensor, reference) * 1e15,
        "sensor_parasitic_ff": sensor.parasitic * 1e15,
        "reference_ff": (reference.capacitance + reference.parasitic) * 1e15,
        "delay_capacitance_ff": model.delay_capacitance(sensor) * 1e15,
        "swing_mv": model.effective_swing(sensor) * 1e3,
        "threshold_noise_uv": sensor.threshold_noise * 1e6,
        "count_s": model.PERIODS * model.period(sensor) / (model.CLOCK_NS * 1e-9),
        "count_r": model.PERIODS * model.period(reference) / (model.CLOCK_NS * 1e-9),
        "resolution_quantization_ff": terms["quantization"] * 1e15,
        "resolution_jitter_ff": terms["jitter"] * 1e15,
        "resolution_current_ff": terms["current"] * 1e15,
        "resolution_ff": terms["total"] * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        for option in ("dir", "header", "netlist"):
            if not getattr(args, option):
                raise BenchError(f"no {option}: run under the sign-off command or give --{option}")
        if args.vdd != args.vdd:
            raise BenchError("no supply: SIGNOFF_VDD is not set")

        figures, folders = {}, {}
        for name in DECKS:
            figures[name], folders[name] = run_deck(name, args.dir, args.header, args.netlist)
        channel = measure(os.path.join(folders["channel"], "osc.txt"), CHANNEL_PERIODS)

        sensor, reference = oscillators(figures, args.vdd, os.path.join(ROOT, "circuits/tcr_channel.sp"))
        results = figures_model(sensor, reference, channel)
        results["mc_resolution_ff"] = model.monte_carlo(sensor, reference, TRIALS, SEED) * 1e15
        spread = results["mc_resolution_ff"] / results["resolution_ff"] - 1
        if abs(spread) > AGREEMENT:
            raise BenchError(f"Monte Carlo {results['mc_resolution_ff']:.3f} fF against the closed form "
                             f"{results['resolution_ff']:.3f} fF")
    except (BenchError, WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": args.vdd,
        "sensor": dataclasses.asdict(sensor),
        "reference": dataclasses.asdict(reference),
        "comparator_input_ff": {name: value for name, value in figures["comp_input"].items() if name.startswith("c_in_")},
        "supply_ends": {name: value for block in ("comp_ends", "latch") for name, value in figures[block].items()
                        if name.endswith(("_low_ns", "_high_ns", "_low_mv", "_high_mv", "_1v62_ns", "_1v98_ns"))},
        "tap_ripple_uv_pp": figures["ladder"].get("ripple_worst_uv_pp"),
        "figures": results,
    }
    with open(os.path.join(args.dir, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    print("note: the noise terms are estimates from .noise at a static operating point")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
