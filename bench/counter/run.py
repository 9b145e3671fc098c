#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  counter and reset testbenches in Icarus
# ----------------------------------------------------------------------------
"""Runs the counter's Icarus testbenches and prints their figures.

    python3 bench/counter/run.py counter     cases, conversions, checks, failures
    python3 bench/counter/run.py reset       checkpoints, unknown_outputs

Files go to $SIGNOFF_DIR when it is set, else to build/counter or
build/reset. The script exits non-zero when Icarus cannot compile or run
a bench, or when a case or checkpoint gives no result.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tinycapratio.trains import (CLOCK_PS, EDGES, PERIODS, Case, Conversion, TrainError,  # noqa: E402
                                 edge_train, period_ns, read_cases, write_cases)

RTL   = ROOT / "rtl" / "tcr_counter.sv"
BENCH = Path(__file__).resolve().parent

CLOCK_NS     = CLOCK_PS / 1e3
SPARE        = 4
REFERENCE_PF = 2.0
STEP_PF      = 0.2
SWEEP_PF     = (2.0, 2.3, 2.6, 2.9, 3.2)
SWEEP_VDD    = (1.62, 1.8, 1.98)
JITTER       = 1e-3
FULL         = 2 ** 14 - 1
CHECKPOINTS  = 6


class BenchError(Exception):
    """A testbench that could not run to its end."""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def pair(period_s, period_r, seed, jitter=0.0, edges_s=EDGES + SPARE, edges_r=EDGES + SPARE,
         first_s=None, first_r=None, **flags):
    """One conversion, each oscillator starting half a period after en plus a random phase."""
    rng = np.random.default_rng(seed)
    if first_s is None:
        first_s = period_s / 2 + rng.uniform(0, CLOCK_NS)
    if first_r is None:
        first_r = period_r / 2 + rng.uniform(0, CLOCK_NS)
    sensor = edge_train(period_s, edges_s, first_s, jitter * period_s, seed=2 * seed)
    reference = edge_train(period_r, edges_r, first_r, jitter * period_r, seed=2 * seed + 1)
    return Conversion(sensor, reference, **flags)


def window_period(cycles):
    """Oscillator period whose window is the given number of clock periods."""
    return cycles * CLOCK_NS / PERIODS


def cases():
    nominal = period_ns(REFERENCE_PF, 1.8)
    result = [
        Case("sensor_faster", [pair(300.0, 450.0, 1, first_s=150.0, first_r=225.0)]),
        Case("sensor_slower", [pair(450.0, 300.0, 2, first_s=225.0, first_r=150.0)]),
        Case("equal_periods", [pair(nominal, nominal, 3, first_s=nominal / 2, first_r=nominal / 2)]),
        Case("equal_periods_phase", [pair(nominal, nominal, 4)]),
    ]

    # Ratio sweep against the 2.0 pF reference
    for vdd in SWEEP_VDD:
        for capacitance in SWEEP_PF:
            name = f"sweep_{capacitance:.1f}pf_{vdd:.2f}v".replace(".", "p")
            seed = 100 + len(result)
            result.append(Case(name, [pair(period_ns(capacitance, vdd), period_ns(REFERENCE_PF, vdd), seed)]))

    # Jitter and clock phase
    for seed in range(4):
        result.append(Case(f"jitter_{seed}", [pair(period_ns(2.6, 1.8), nominal, 200 + seed, jitter=JITTER)]))
    for seed in range(8):
        result.append(Case(f"phase_{seed}", [pair(period_ns(2.3, 1.8), nominal, 300 + seed)]))

    # Top of the range and overflow
    top = window_period(16381.5)
    edge = window_period(16382.5)
    over = window_period(16500.0)
    result += [
        Case("top_sensor", [pair(top, nominal, 400)]),
        Case("top_reference", [pair(nominal, top, 401)]),
        Case("top_edge", [pair(edge, nominal, 402, first_s=edge / 2 + quarter * CLOCK_NS / 4)
                          for quarter in range(4)]),
        Case("overflow_sensor", [pair(over, nominal, 403)]),
        Case("overflow_reference", [pair(nominal, over, 404)]),
    ]

    # Stopped oscillators, the last one opening its window after 16384 cycles
    result += [
        Case("stopped_before_window", [pair(nominal, nominal, 500, edges_s=2)]),
        Case("stopped_in_window", [pair(nominal, nominal, 501, edges_r=60)]),
        Case("stopped_both", [pair(nominal, nominal, 502, edges_s=1, edges_r=100)]),
        Case("stopped_late", [pair(70e3, nominal, 503, edges_s=3, first_s=40e3)]),
    ]

    # Test mode: the sensor takes the 2.0 pF test MIM, and the step MIM on
    # every second conversion
    test_plain = period_ns(REFERENCE_PF, 1.8)
    test_step = period_ns(REFERENCE_PF + STEP_PF, 1.8)
    modes = [pair(test_step if index % 2 else test_plain, nominal, 600 + index, test=True, tstep=bool(index % 2))
             for index in range(4)]
    modes.append(pair(period_ns(2.6, 1.8), nominal, 604))
    result.append(Case("test_mode", modes))

    result.append(Case("start_during_conversion", [
        pair(test_plain, nominal, 700, test=True, extra_start_ns=20e3),
        pair(test_step, nominal, 701, test=True, tstep=True, extra_start_ns=35e3),
        pair(period_ns(3.2, 1.98), period_ns(REFERENCE_PF, 1.98), 702, extra_start_ns=60e3),
    ]))
    return result


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def icarus(folder, name, sources, *plusargs):
    """Compile and run one bench, returning its printed lines."""
    binary = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), *map(str, sources)]
    try:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start iverilog ({error.strerror})") from None
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    try:
        ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"cannot start vvp ({error.strerror})") from None
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.splitlines()
    errors = [line for line in lines if line.startswith("ERROR")]
    if ran.returncode != 0 or errors:
        raise BenchError(f"vvp failed (exit {ran.returncode}):\n" + "\n".join(errors or lines[-20:]) + ran.stderr)
    return lines


# ----------------------------------------------------------------------------
# Counter bench
# ----------------------------------------------------------------------------

def run_counter(folder):
    written = cases()
    path = folder / "cases.txt"
    write_cases(path, written, "generated by bench/counter/run.py from tinycapratio/trains.py")
    read = read_cases(path)
    lines = icarus(folder, "counter", [RTL, BENCH / "tcr_counter_tb.sv"], f"+cases={path.name}")

    for line in lines:
        if line.startswith("FAIL"):
            print(line)

    reported = {}
    for line in lines:
        match = re.fullmatch(r"case (\w+) conversions (\d+) failures (\d+)", line)
        if match:
            reported[match[1]] = (int(match[2]), int(match[3]))
    results = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["result"]:
            results.setdefault(fields[1], []).append(fields[2:])

    missing = [case.name for case in read
               if reported.get(case.name, (None,))[0] != len(case.conversions)
               or len(results.get(case.name, [])) != len(case.conversions)]
    totals = [line for line in lines if line.startswith("end ")]
    if missing or len(totals) != 1:
        raise BenchError(f"no result for {', '.join(missing) or 'the run as a whole'}")
    checks, failures = map(int, re.fullmatch(r"end cases (\d+) checks (\d+) failures (\d+)", totals[0]).groups()[1:])
    if failures != sum(failure for _, failure in reported.values()):
        raise BenchError("case failures do not add up to the total")

    errors = [abs(int(word) - float(expected))
              for result in results.values() for row in result
              for word, expected in zip(row[1:3], row[4:6]) if word.isdigit() and 0 <= float(expected) < FULL]
    print(f"cases = {len(read)}")
    print(f"conversions = {sum(len(case.conversions) for case in read)}")
    print(f"checks = {checks}")
    print(f"word_error_max = {max(errors, default=0):.4f}")
    print(f"failures = {failures}")


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def run_reset(folder):
    lines = icarus(folder, "reset", [RTL, BENCH / "reset_tb.sv"])
    for line in lines:
        if line.startswith("UNKNOWN"):
            print(line)
    counts = [int(match[1]) for match in (re.fullmatch(r"checkpoint \w+ unknown (\d+)", line) for line in lines)
              if match]
    before = [int(match[1]) for match in (re.fullmatch(r"before reset unknown (\d+)", line) for line in lines) if match]
    if len(counts) != CHECKPOINTS or len(before) != 1:
        raise BenchError(f"{len(counts)} checkpoints reported, {CHECKPOINTS} expected")
    print(f"checkpoints = {len(counts)}")
    print(f"unknown_before_reset = {before[0]}")
    print(f"unknown_outputs = {sum(counts)}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("counter", "reset"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    mode = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / mode).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (run_counter if mode == "counter" else run_reset)(folder)
    except (BenchError, TrainError) as error:
        print(f"{mode}: {error}", file=sys.stderr)
        return 1

    # CPU of Icarus, in the form that the cost record reads from every run
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Total analysis time (seconds) = {used.ru_utime + used.ru_stime:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
