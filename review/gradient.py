# ----------------------------------------------------------------------------
# gradient.py  threshold gradient across the matched fingers
# ----------------------------------------------------------------------------
"""Reading shift of the 2.0 pF channel under a linear threshold gradient.

Each matched finger of tcr_core gets a threshold shift of the gradient
times its drawn gate position, taken from the positions that
layout/tcr_core.py writes beside the GDS. A threshold shift dV is a gate
offset of -dV on an NMOS and +dV on a PMOS, so the schematic core is
rewritten with a source in series with each finger's gate. The extracted
core cannot be used, because extraction renumbers the devices.

The channel transient reads the shift at 100 uV/um, scaled to 1 uV/um,
and at 1 uV/um itself, which lies within the transient's own scatter. An
operating point of the four current devices checks both, because the
period follows C (1/I_up + 1/I_dn).
"""

import argparse
import json
import os
import re
import resource
import runpy
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tinycapratio.model_bench import BenchError, assemble, parse_figures  # noqa: E402
from tinycapratio.ratio import WaveformError, measure  # noqa: E402

CORE        = "circuits/tcr_core.sp"
POSITIONS   = "build/gds/tcr_core_positions.json"
LAYOUT      = "layout/tcr_core.py"
CHANNEL     = "review/gradient.sp"
OPERATING   = "review/gradient_op.sp"
REFERENCE_PF = 2.0
PERIODS     = 4
TARGET      = 1e-6        # V/um
LARGE       = 100e-6      # V/um
CURRENTS    = ("source_s_ua", "sink_s_ua", "source_r_ua", "sink_r_ua")

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet\S*)(.*)$")


class GradientError(Exception):
    """Positions or a core that the run cannot use."""


# ----------------------------------------------------------------------------
# Positions
# ----------------------------------------------------------------------------

def load_positions(path):
    """{finger: (x, y)} in um from the layout script's positions file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise GradientError(f"{path}: {error.strerror}; run make layout first") from error
    except json.JSONDecodeError as error:
        raise GradientError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or not data:
        raise GradientError(f"{path}: no fingers")
    positions = {}
    for name, place in data.items():
        try:
            positions[name] = (float(place["x"]), float(place["y"]))
        except (TypeError, KeyError, ValueError) as error:
            raise GradientError(f"{path}: {name} has no x and y") from error
    return positions


def script_positions(script):
    """Gate centres that a layout script draws in its matched rows, from
    its own matched_row calls while it builds the core."""
    names = runpy.run_path(script, run_name="gradient")
    space = names["build"].__globals__
    drawn, rows = space["matched_row"], []

    def recording(kind, centre, fingers, edge, head):
        row = drawn(kind, centre, fingers, edge, head)
        rows.append((fingers, edge, head, row["heads"]))
        return row

    space["matched_row"] = recording
    space["build"]()
    positions = {}
    for fingers, edge, head, heads in rows:
        for name, place in zip(fingers, heads):
            positions[name] = (place[0], edge - head * space["DEVICE"][name]["W"] / 2)
    if not positions:
        raise GradientError(f"{script}: no matched rows drawn")
    return positions


def committed_positions(commit):
    """Positions that the layout script of an earlier commit draws."""
    try:
        text = subprocess.run(["git", "show", f"{commit}:{LAYOUT}"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise GradientError(f"cannot read {LAYOUT} at {commit}") from error
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "layout", "tcr_core.py")
        os.makedirs(os.path.dirname(script))
        with open(script, "w") as handle:
            handle.write(text)
        return script_positions(script)


def finger_positions(positions, fingers):
    """Position of each finger. A device drawn whole stands for all of its
    fingers (XMP_s for XMP_sA and XMP_sB)."""
    placed = {}
    for name in fingers:
        place = positions.get(name, positions.get(name[:-1]))
        if place is None:
            raise GradientError(f"no drawn position for {name}")
        placed[name] = place
    return placed


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def core_fingers(text):
    """{finger: n or p} for the matched source and sink fingers."""
    fingers = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and re.match(r"XM[PN]_[rs][A-D]$", match.group(1)):
            fingers[match.group(1)] = match.group(7)
    if not fingers:
        raise GradientError("no matched fingers in the core")
    return fingers


def gate_offsets(positions, kinds, gradient_x, gradient_y):
    """Gate offset (V) of each finger for a gradient in V/um, taken from
    the centroid of all the fingers."""
    centre_x = sum(x for x, _ in positions.values()) / len(positions)
    centre_y = sum(y for _, y in positions.values()) / len(positions)
    offsets = {}
    for name, (x, y) in positions.items():
        shift = gradient_x * (x - centre_x) + gradient_y * (y - centre_y)
        offsets[name] = -shift if kinds[name] == "n" else shift
    return offsets


def rewrite_core(text, offsets, meters=False):
    """Core netlist with each finger's gate behind its offset source, and
    with meters a 0 V source in the common drain of each device."""
    lines, found, metered = [], set(), set()
    for line in text.splitlines():
        match = DEVICE.match(line)
        name = match and match.group(1)
        if name not in offsets:
            if line.lower().startswith(".ends"):
                lines += [f"Vmeter_{net} {net}_meter {net} 0" for net in sorted(metered)]
            lines.append(line)
            continue
        drain, gate, source, bulk = match.group(2, 3, 4, 5)
        if meters:
            metered.add(drain)
            drain = f"{drain}_meter"
        lines.append(f"{name} {drain} {name}_gate {source} {bulk} {match.group(6)}{match.group(8)}")
        lines.append(f"Voffset_{name} {name}_gate {gate} {offsets[name]:.9e}")
        found.add(name)
    missing = sorted(set(offsets) - found)
    if missing:
        raise GradientError(f"the core has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def current_shift_ff(base, case):
    """Reading shift (fF) that the current changes predict, with the period
    following 1/I_up + 1/I_dn in each oscillator."""
    for currents in (base, case):
        missing = [name for name in CURRENTS if not currents.get(name, 0) > 0]
        if missing:
            raise GradientError(f"no current for {', '.join(missing)}")

    def ratio(currents):
        sensor = 1 / currents["source_s_ua"] + 1 / currents["sink_s_ua"]
        reference = 1 / currents["source_r_ua"] + 1 / currents["sink_r_ua"]
        return sensor / reference

    return (ratio(case) / ratio(base) - 1) * REFERENCE_PF * 1e3


def run(folder, deck, core_text, header, netlist):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "core.sp"), "w") as handle:
        handle.write(core_text)
    lines = assemble(deck, header, netlist).splitlines()
    lines.insert(3, f".include {os.path.join(folder, 'core.sp')}")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    return parse_figures(result.stdout, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--positions", default=os.path.join(ROOT, POSITIONS))
    parser.add_argument("--compare", metavar="COMMIT", help="also the arrangement that this commit's layout script draws")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        for option in ("dir", "header", "netlist"):
            if not getattr(args, option):
                raise GradientError(f"no {option}: run under the sign-off command or give --{option}")
        with open(os.path.join(ROOT, CORE)) as handle:
            core = handle.read()
        kinds = core_fingers(core)
        arrangements = {"": finger_positions(load_positions(args.positions), kinds)}
        if args.compare:
            arrangements["old_"] = finger_positions(committed_positions(args.compare), kinds)

        # cases: arrangement, direction, gradient (V/um), and whether the channel runs
        cases = [("", "none", 0.0, True)]
        for prefix in arrangements:
            for direction in ("x", "y"):
                cases += [(prefix, direction, LARGE, True), (prefix, direction, TARGET, not prefix)]

        def simulate(case):
            prefix, direction, gradient, channel = case
            name = f"{prefix}{direction}_{round(gradient * 1e6)}uv"
            along = {"x": (gradient, 0.0), "y": (0.0, gradient)}.get(direction, (0.0, 0.0))
            offsets = gate_offsets(arrangements[prefix], kinds, *along)
            reading = None
            if channel:
                run(os.path.join(args.dir, name), CHANNEL, rewrite_core(core, offsets), args.header, args.netlist)
                reading = measure(os.path.join(args.dir, name, "osc.txt"), PERIODS)["ratio"] * REFERENCE_PF * 1e3
            currents = run(os.path.join(args.dir, name, "op"), OPERATING, rewrite_core(core, offsets, meters=True),
                           args.header, args.netlist)
            return case, reading, currents

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(simulate, cases))
    except (GradientError, BenchError, WaveformError, OSError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1

    base_reading, base_currents = results[0][1], results[0][2]
    figures = {"reading_ff": base_reading}
    worst = 0.0
    for (prefix, direction, gradient, _), reading, currents in results[1:]:
        name = f"{prefix}{direction}_{round(gradient * 1e6)}uv"
        dc = current_shift_ff(base_currents, currents)
        if reading is not None:
            figures[f"{name}_shift_ff"] = reading - base_reading
        figures[f"{name}_dc_shift_ff"] = dc
        if gradient == LARGE:
            figures[f"{prefix}{direction}_scaled_shift_ff"] = (reading - base_reading) * TARGET / LARGE
            if not prefix:
                worst = max(worst, abs(figures[f"{direction}_scaled_shift_ff"]))
        elif not prefix:
            worst = max(worst, abs(dc))
    figures["shift_ff"] = worst
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    print("note: the core is the schematic one, with an offset source at the gate of each matched finger")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
