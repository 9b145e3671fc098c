# ----------------------------------------------------------------------------
# cost.py  CPU time of each deck from sign-off run logs
# ----------------------------------------------------------------------------
"""CPU time of each deck, read from the run logs of a sign-off run.

Every deck calls ``rusage time`` after each analysis, so its run.log holds
one line ``Total analysis time (seconds) = X`` an analysis. A run folder is
SPEC/BENCH/RUN, where RUN is a corner or a corner and a sample. The time of
a run is the sum of its lines. A run.log without such a line, or with one
that does not parse, is an error, because its cost would read as zero.

A command bench leaves command.log in place of run.log. Its time is the sum
of the run.log files of the decks that it ran, in folders below its own,
and of the same lines in command.log, which a command that runs no deck
prints for the CPU time of its tools.
"""

import argparse
import collections
import os
import re
import sys

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
PREFIX = "Total analysis time"


class CostError(Exception):
    """A run folder whose CPU time cannot be read."""


# ----------------------------------------------------------------------------
# Reading run logs
# ----------------------------------------------------------------------------

def run_seconds(log_path, required=True):
    """Sum of the analysis times in one log, and the number of lines."""
    try:
        with open(log_path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CostError(f"{log_path}: cannot read ({error.strerror})") from None

    total, found = 0.0, 0
    for line in lines:
        if not line.startswith(PREFIX):
            continue
        match = LINE.match(line)
        try:
            seconds = float(match.group(1)) if match else None
        except ValueError:
            seconds = None
        if seconds is None or not seconds >= 0:
            raise CostError(f"{log_path}: cannot read the line {line!r}")
        total += seconds
        found += 1
    if found == 0 and required:
        raise CostError(f"{log_path}: no analysis time, so the deck does not call 'rusage time'")
    return total, found


def command_seconds(run_folder):
    """Sum over a command bench's own log and the deck logs below it."""
    total, found = run_seconds(os.path.join(run_folder, "command.log"), required=False)
    for folder, _, files in os.walk(run_folder):
        if folder != run_folder and "run.log" in files:
            seconds, _ = run_seconds(os.path.join(folder, "run.log"))
            total += seconds
            found += 1
    if found == 0:
        raise CostError(f"{run_folder}: the command printed no analysis time and ran no deck")
    return total


def fault_of(spec_folder):
    """FAULT for a planted fault's run, .../faults/FAULT/run/spec, else None."""
    parts = os.path.normpath(os.path.abspath(spec_folder)).split(os.sep)
    if len(parts) >= 4 and parts[-4] == "faults" and parts[-2:] == ["run", "spec"]:
        return parts[-3]
    return None


def config_of(spec_folder):
    """NAME for build/signoff/NAME/spec and for its faults' runs below it."""
    parts = os.path.normpath(os.path.abspath(spec_folder)).split(os.sep)
    return parts[-5] if fault_of(spec_folder) else parts[-2]


def corner_of(run):
    """tt_sample_3 belongs to tt."""
    return run.split("_sample_")[0]


def collect(spec_folder, benches=None):
    """{bench: {corner: seconds}} for every run folder under spec_folder."""
    if not os.path.isdir(spec_folder):
        raise CostError(f"{spec_folder}: no such folder")
    table = collections.OrderedDict()
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder) or (benches and bench not in benches):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            if not os.path.isdir(run_folder):
                continue
            log = os.path.join(run_folder, "run.log")
            if os.path.exists(log):
                seconds, _ = run_seconds(log)
            elif os.path.exists(os.path.join(run_folder, "command.log")):
                seconds = command_seconds(run_folder)
            else:
                raise CostError(f"{run_folder}: no run.log or command.log")
            corners = table.setdefault(bench, collections.OrderedDict())
            corners[corner_of(run)] = corners.get(corner_of(run), 0.0) + seconds
    if not table:
        raise CostError(f"{spec_folder}: no run folders")
    return table


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table_rst(table, corners):
    """An RST list-table: seconds at each corner and minutes in all."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Deck"]
    lines += [f"     - {corner} (s)" for corner in corners]
    lines += ["     - Total (min)"]
    grand = 0.0
    for bench, times in table.items():
        total = sum(times.values())
        grand += total
        lines.append(f"   * - {bench}")
        lines += [f"     - {times[corner]:.0f}" if corner in times else "     -" for corner in corners]
        lines.append(f"     - {total / 60:.1f}")
    lines.append("   * - all decks")
    lines += ["     -" for _ in corners]
    lines.append(f"     - {grand / 60:.1f}")
    return "\n".join(lines), grand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cost", description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs, e.g. build/signoff/tinycapratio/spec")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    options = parser.parse_args(argv)

    corners = options.corners.split(",")
    try:
        merged = collections.OrderedDict()
        several = len({config_of(folder) for folder in options.spec}) > 1
        for folder in options.spec:
            fault = fault_of(folder)
            for bench, times in collect(folder).items():
                if several:
                    bench = f"{config_of(folder)}: {bench}"
                if fault:
                    bench = f"{bench}, fault {fault}"
                if bench in merged:
                    raise CostError(f"{folder}: bench {bench} appears in two runs")
                merged[bench] = times
        stray = sorted({corner for times in merged.values() for corner in times} - set(corners))
        if stray:
            raise CostError(f"runs at corners outside --corners: {', '.join(stray)}")
    except CostError as error:
        print(f"cost: error: {error}", file=sys.stderr)
        return 2

    text, grand = table_rst(merged, corners)
    print(text)
    print(f"\ncpu_minutes = {grand / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
