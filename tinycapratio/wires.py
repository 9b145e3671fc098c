# ----------------------------------------------------------------------------
# wires.py  estimated wire loads against the extracted core
# ----------------------------------------------------------------------------
"""Each capacitor of an estimate file against the extracted capacitance
between the same two nets.

    python3 -m tinycapratio.wires ESTIMATE EXTRACTED

A net of the estimate that the extraction lacks, or an estimate more than
TOLERANCE_FF away from the extraction, fails.
"""

import argparse
import re
import sys

# 2 fF on the reference plate moves the equal-capacitor ratio by 0.1%
TOLERANCE_FF = 2.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiresError(Exception):
    """An estimate or extraction that cannot be read."""


def farads(text):
    """A SPICE capacitance such as 116f, 1.2p or 1.157e-13."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?f?", text.lower())
    if not match:
        raise WiresError(f"cannot read the value {text!r}")
    number, suffix = match.groups()
    if suffix == "meg":
        raise WiresError(f"{text!r} is no capacitance")
    return float(number) * SCALE.get(suffix, 1.0)


def capacitors(lines):
    """[(net, net, farads)] of the C lines, net pairs in sorted order."""
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise WiresError(f"cannot read the line {line.strip()!r}")
        a, b = sorted(word.lower() for word in words[1:3])
        found.append((a, b, farads(words[3])))
    return found


def compare(estimate, extracted):
    """[(net, net, estimate fF, extracted fF)] for each estimated pair."""
    if not estimate:
        raise WiresError("the estimate holds no capacitor")
    totals = {}
    for a, b, value in extracted:
        totals[(a, b)] = totals.get((a, b), 0.0) + value
    rows = []
    for a, b, value in estimate:
        if (a, b) not in totals:
            raise WiresError(f"the extraction holds no capacitance between {a} and {b}")
        rows.append((a, b, value * 1e15, totals[(a, b)] * 1e15))
    return rows


def read(path):
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise WiresError(f"{path}: cannot read ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("estimate")
    parser.add_argument("extracted")
    options = parser.parse_args(argv)
    try:
        rows = compare(capacitors(read(options.estimate)), capacitors(read(options.extracted)))
    except WiresError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1

    failed = 0
    for a, b, estimate, extracted in rows:
        verdict = "ok" if abs(estimate - extracted) <= TOLERANCE_FF else "off"
        failed += verdict == "off"
        print(f"{a} to {b}: estimate {estimate:.1f} fF, drawn {extracted:.1f} fF, {verdict}")
    print(f"wires: {failed} of {len(rows)} estimates more than {TOLERANCE_FF:g} fF from the drawn core")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
