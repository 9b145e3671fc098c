# ----------------------------------------------------------------------------
# crossings.py  block benches at the crossing corners, one table
# ----------------------------------------------------------------------------
"""Runs every bench of review/crossings.toml at tt and at each corner that
the file itself adds, then writes build/crossings/table.md with the
figures and the verdicts of signoff on any locked row of those benches.
A run that fails or prints no figure fails the whole job. A missed row
does not, because the crossings are a record and not a gate."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "review/crossings.toml"
REFERENCE = "tt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def simulate(signoff, out, bench, corner):
    folder = os.path.join(out, f"{bench}_{corner}")
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(out, f"{bench}_{corner}.log"), "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)

    run = os.path.join(folder, "spec", bench, corner)
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(run, name)
        if os.path.exists(path):
            with open(path) as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))

    # One ngspice thread a run, so the span of the run folder is its CPU time
    seconds = None
    if os.path.exists(os.path.join(run, "run.sp")):
        times = [os.path.getmtime(os.path.join(run, name)) for name in os.listdir(run)]
        seconds = max(times) - os.path.getmtime(os.path.join(run, "run.sp"))

    # signoff judges the locked rows at the crossing too and exits 1 on a miss
    verdicts = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ")]
    crashed = f"{bench} {corner}: ngspice:" in result.stdout
    missed = any(" missed " in verdict for verdict in verdicts)
    failed = not figures or crashed or (result.returncode != 0 and not missed)
    return bench, corner, figures, seconds, failed, verdicts


def cell(value):
    return f"{value:.4g}" if value is not None else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the crossing corners.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    options = parser.parse_args(argv)

    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    corners = [REFERENCE] + [corner["name"] for corner in config.get("corner", [])]
    benches = options.bench or [bench["name"] for bench in config.get("bench", [])]
    if len(corners) < 2 or not benches:
        print(f"crossings: {CONFIG} lists no crossing corner or no bench", file=sys.stderr)
        return 1

    os.makedirs(options.out, exist_ok=True)
    signoff = os.environ.get("SIGNOFF", "signoff")
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(lambda job: simulate(signoff, options.out, *job), jobs))

    # Table
    missing = []
    table = {(bench, corner): (figures, seconds, failed) for bench, corner, figures, seconds, failed, _ in results}
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in table[bench, corner][0] if name not in names]
        for name in names:
            values = []
            for corner in corners:
                figures, _, failed = table[bench, corner]
                if not failed and name not in figures:
                    missing.append(f"{bench}.{name} at {corner}")
                values.append("failed" if failed else cell(figures.get(name)) or "missing")
            lines.append(f"| {bench}.{name} | " + " | ".join(values) + " |")
        if not names:
            lines.append(f"| {bench} | " + " | ".join("failed" for _ in corners) + " |")
        lines.append(f"| {bench} run time (s) | " + " | ".join(cell(table[bench, corner][1]) for corner in corners) + " |")

    verdicts = [f"- {bench} at {corner}: {verdict}" for bench, corner, *_, said in results for verdict in said]
    if verdicts:
        lines += ["", "Locked rows judged at these corners:", ""] + verdicts

    with open(os.path.join(options.out, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))

    failures = [f"{bench} at {corner} failed" for bench, corner, _, _, failed, _ in results if failed]
    failures += [f"{name} is missing" for name in missing]
    for failure in failures:
        print(f"crossings: {failure}, see {options.out}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
