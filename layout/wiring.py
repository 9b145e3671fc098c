# ----------------------------------------------------------------------------
# wiring.py  extracted wiring capacitance of the core's nets
# ----------------------------------------------------------------------------
# Reads the netlist that `signoff extract signoff/core.toml tcr_core` writes.
import sys
from collections import defaultdict
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "build" / "extracted" / "tcr_core.spice"
NETS = ["plate_ref", "plate_test", "plate_step", "sense_s", "sense_r", "ramp_s", "ramp_r"]
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def farads(text):
    suffix = text[-1].lower()
    return float(text[:-1]) * UNITS[suffix] if suffix in UNITS else float(text)


def main():
    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: run signoff extract signoff/core.toml tcr_core first")
    total, coupling = defaultdict(float), defaultdict(lambda: defaultdict(float))
    for line in NETLIST.read_text().splitlines():
        if line[:1] in "Cc":
            _, first, second, value = line.split()[:4]
            for net, other in ((first, second), (second, first)):
                total[net] += farads(value)
                coupling[net][other] += farads(value)
    for net in sys.argv[1:] or NETS:
        if net not in total:
            sys.exit(f"no capacitance on {net} in {NETLIST}")
        largest = sorted(coupling[net].items(), key=lambda item: -item[1])[:4]
        others = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in largest)
        print(f"{net} = {total[net] * 1e15:.2f} fF  ({others})")


if __name__ == "__main__":
    main()
